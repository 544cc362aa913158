import numpy as np
import pytest

from keiband import dither


def test_sequence_repeats_after_two_to_the_seventeen_less_one():
    rows = dither.stages(dither.PERIOD + 40)
    reset = np.all(rows == 1, axis=1)
    assert np.flatnonzero(reset).tolist() == [0, dither.PERIOD]
    assert np.array_equal(rows[:40], rows[dither.PERIOD:])


def test_first_outputs_from_reset_by_hand():
    # From all ones, 1 ^ 1 = 0 enters stage 1 until the first 0 (instant 1) reaches stage 14 at instant 14.
    # Stage 1 then reads 0 ^ 1 = 1 for three clocks, until that 0 reaches stage 17 as well.
    rows = dither.stages(20)
    first = rows[:, 0].tolist()
    assert first == [1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, 1, 1, 1, -1, -1]
    assert rows[3, :4].tolist() == [-1, -1, -1, 1]
    assert np.array_equal(rows[1:, 1:], rows[:-1, :-1])


def test_balanced_and_uncorrelated_stages():
    rows = dither.stages(dither.PERIOD).astype(float)
    assert rows[:, 0].sum() == 1
    assert abs(np.mean(rows[:, 0] * rows[:, 4])) < 1e-4


def test_weighted_dither_value_and_rms():
    value = dither.sequence(8, taps=(1, 3, 7), weights=(4, 2, 1), amplitude=0.7)
    rows = dither.stages(8)
    expected = 0.7 * (4 * rows[:, 0] + 2 * rows[:, 2] + rows[:, 6]) / 7
    assert np.allclose(value, expected)
    assert value[0] == pytest.approx(0.7)
    assert dither.rms_per_peak((1, 3, 7), (4, 2, 1)) == pytest.approx(np.sqrt(21) / 7)
    long = dither.sequence(dither.PERIOD, taps=(1, 3, 5), weights=(1, 1, 1), amplitude=1.0)
    assert np.sqrt(np.mean(long ** 2)) == pytest.approx(1 / np.sqrt(3), rel=1e-3)


@pytest.mark.parametrize("taps, weights", [((0, 2), (1, 1)), ((1, 18), (1, 1)), ((2, 2), (1, 1)), ((1, 2), (1,)),
                                           ((1, 2), (1, 0)), ((1, 2), (1, -2)), ((1, 2), (1, 1.5)), ((), ())])
def test_bad_tap_or_weight_fails(taps, weights):
    with pytest.raises(ValueError):
        dither.sequence(16, taps, weights, amplitude=0.1)


@pytest.mark.parametrize("cycles", [0, -3, 2.5])
def test_bad_length_fails(cycles):
    with pytest.raises(ValueError):
        dither.stages(cycles)
