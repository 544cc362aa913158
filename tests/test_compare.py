import pytest

from keiband import compare, ngspice


def test_tone_and_clock_period_are_read_from_the_record_deck(tmp_path):
    (tmp_path / "whole.sp").write_text(
        "modulator: whole circuit\nvclk clk_src 0 pulse(0 {vdd} 3.44722e-09 5e-11 5e-11 8.18056e-10 1.73611e-09)\n"
        "rclk clk_src clk 50\nvinp inp_src 0 sin(0 0.0320344 4.319e+08 0 0 0)\n")
    assert compare.record_stimulus(tmp_path) == (4.319e8, 1.73611e-9)


def test_a_deck_without_its_sources_fails(tmp_path):
    (tmp_path / "whole.sp").write_text("modulator: whole circuit\nvinp inp_src 0 dc 0\n")
    with pytest.raises(ngspice.SimulationError):
        compare.record_stimulus(tmp_path)
    with pytest.raises(FileNotFoundError):
        compare.record_stimulus(tmp_path / "none")
