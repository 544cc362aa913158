import pytest

from keiband import ngspice


def test_figures_are_read_from_name_value_lines():
    values = ngspice.parse("Circuit: x\nf0 = 4.32e+08\n  q_ac =  -12.5\nnot a figure = 3 4\n")
    assert values == {"f0": 4.32e8, "q_ac": -12.5}


def test_a_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_DIR"):
        ngspice.run("x", "title\n.end\n")
