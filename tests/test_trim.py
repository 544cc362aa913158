
import pytest

from keiband import tank, trim


def resonance(code_c, code_g):
    """f0 and (Re Z(f0), Q) of the tank model for a capacitor code and a pair code."""
    c_total = 5.4e-12 + 0.5e-12 + code_c * 28.5e-15
    g_net = -1.0e-3 - code_g * 30e-6  # net parallel conductance, the coil aside
    f0, q = tank.pole_f0_q(c_total, g_net)
    # Re Z at f0 has the sign of the net loss; a tank past zero loss shows |Q| with Re Z < 0.
    total_loss = g_net + 1 / tank.parallel_loss()
    return f0, (1 / total_loss, abs(q) if total_loss < 0 else q)


def frequencies(codes, q_code=20):
    return {code: resonance(code, q_code)[0] for code in codes}


def test_frequency_search_finds_the_nearest_code():
    table = frequencies(range(64))
    code, error, step = trim.frequency_code(table, 432e6)
    assert abs(error) <= step / 432e6 / 2 + 1e-12
    assert all(abs(error) <= abs(f / 432e6 - 1) + 1e-12 for f in table.values())


def test_coarse_then_fine_frequency_search_agrees_with_the_full_one():
    coarse = frequencies(list(range(0, 64, 8)) + [63])
    low, high = trim.bracket(coarse, 432e6)
    assert high - low <= 8
    fine = frequencies(range(max(low - 1, 0), min(high + 1, 63) + 1))
    assert trim.frequency_code(fine, 432e6)[0] == trim.frequency_code(frequencies(range(64)), 432e6)[0]


def test_frequency_search_needs_the_neighbours_of_its_answer():
    with pytest.raises(ValueError):
        trim.frequency_code(frequencies(range(0, 64, 8)), 432e6)


def test_frequency_search_refuses_a_reversed_bank():
    table = {code: resonance(63 - code, 20)[0] for code in range(64)}
    with pytest.raises(ValueError):
        trim.frequency_code(table, 432e6)


def points(codes, c_code=30):
    return {code: resonance(c_code, code)[1] for code in codes}


def test_q_search_takes_the_code_nearest_fifty():
    table = points(range(64))
    code, q = trim.q_code(table)
    assert q == pytest.approx(50, rel=0.1)
    assert all(abs(q - 50) <= abs(table[c][1] - 50) for c in range(code + 2) if table[c][0] > 0)


def test_coarse_climb_stops_before_the_pole():
    stop = trim.climb_stop(points(list(range(0, 64, 8)) + [63]))
    code, _ = trim.q_code(points(range(64)))
    assert stop - 8 < code <= stop + 8
    assert points([stop])[stop][0] > 0


def test_q_search_refuses_negative_resistance():
    # The review's case: codes past zero net conductance show |Q| near 50 again, with Re Z(f0) < 0.
    table = points(range(64))
    flipped = [c for c, (re_z, _) in table.items() if re_z < 0]
    assert flipped, "the synthetic tank must cross zero loss"
    near_fifty_beyond = min(flipped, key=lambda c: abs(table[c][1] - 50))
    code, _ = trim.q_code(table)
    assert code < flipped[0]
    assert code != near_fifty_beyond
    # and only the far side offered: refused outright
    with pytest.raises(ValueError):
        trim.q_code({c: table[c] for c in flipped})


def test_q_search_refuses_a_tank_that_oscillates_at_code_zero():
    with pytest.raises(ValueError):
        trim.q_code({code: (-100.0, 60.0) for code in range(64)})
    with pytest.raises(ValueError):
        trim.climb_stop({0: (-100.0, 60.0), 8: (-50.0, 70.0)})


def test_alignment_takes_the_smallest_offset_of_either_sign():
    offsets = [(-40 + 8 * code) * 1e-12 for code in range(16)]
    assert trim.alignment_code(offsets) == (5, 0.0)
    offsets = [(43 - 8 * code) * 1e-12 for code in range(16)]
    assert trim.alignment_code(offsets)[0] == 5


@pytest.mark.parametrize("first", [-30e-12, 150e-12])
def test_alignment_search_fails_at_either_end(first):
    # offsets that fall by 8 ps a code put the nearest code at 0 or at 15
    offsets = [first - 8e-12 * code for code in range(16)]
    with pytest.raises(ValueError):
        trim.alignment_code(offsets)


@pytest.mark.parametrize("table", [{}, {70: 432e6}, {code: 432e6 for code in range(63)} | {63: float("nan")}])
def test_garbled_tables_fail(table):
    with pytest.raises(ValueError):
        trim.frequency_code(table, 432e6)


def test_ac_target_adds_the_ring_down_loss():
    from keiband.searches import ac_target
    # 1/50 - 1/100 = 0.01 of loss on top of the AC sweep, so a working Q of 40 needs an AC Q of 1/(0.025 - 0.01)
    assert ac_target(100.0, 50.0, 40.0) == pytest.approx(66.667, rel=1e-4)
    assert ac_target(100.0, 80.0, 40.0) < ac_target(100.0, 50.0, 40.0)


@pytest.mark.parametrize("q_ac, q_ring", [(50.0, 60.0), (100.0, 20.0)])
def test_ac_target_fails_without_an_answer(q_ac, q_ring):
    from keiband.searches import ac_target
    with pytest.raises(ValueError):
        ac_target(q_ac, q_ring, 40.0)


def test_q_guess_then_window_finds_the_full_search_answer():
    # the coarse codes of the 7-bit search, then the interpolated guess and three codes either side
    full = points(range(128))
    top = max(c for c, (re_z, _) in full.items() if re_z > 0)
    coarse = {c: full[c] for c in list(range(0, 127, 16)) + [127]}
    stop = trim.climb_stop(coarse)
    codes = sorted(coarse)
    low, high = (codes[codes.index(stop) - 1], stop) if coarse[stop][1] >= 50 else (stop, codes[codes.index(stop) + 1])
    guess = trim.q_guess((low, *full[low]), (high, *full[high]), 50.0)
    answer, _ = trim.q_code(full)
    assert answer < top
    assert abs(guess - answer) <= 3


def test_q_search_fails_at_either_end_of_the_range():
    with pytest.raises(ValueError):
        trim.q_range_check(0, 62.0, 50.0)
    with pytest.raises(ValueError):
        trim.q_range_check(127, 41.0, 50.0)
    trim.q_range_check(0, 48.0, 50.0)
    trim.q_range_check(127, 52.0, 50.0)
    trim.q_range_check(64, 40.0, 50.0)
