import sys

import pytest

from keiband import logic

VERILATOR_OUTPUT = """\
   57.004 ns: word 41 where 83 was taken
checked 4096 words after 32794 clkout edges
failures = 3
- /work/main/benches/deser_tb.sv:80: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
"""

ICARUS_OUTPUT = """\
checked word and wclk 1070 times after the reset was asserted
reset_unknowns = 12
benches/deser_reset_tb.sv:81: $finish called at 934906312 (1fs)
"""


def test_known_outputs_give_their_counts():
    assert logic.count(VERILATOR_OUTPUT, "failures") == 3
    assert logic.count(ICARUS_OUTPUT, "reset_unknowns") == 12


def test_a_missing_line_fails():
    with pytest.raises(logic.BenchError, match="no failures line"):
        logic.count(ICARUS_OUTPUT, "failures")
    with pytest.raises(logic.BenchError):
        logic.count("", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = ", "failures = 1.5", "failures = -1", "failures = x",
                                  "failures: 2", "failures = 2 words"])
def test_a_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.count(f"checked 4096 words\n{line}\n", "failures")


def test_two_lines_fail():
    with pytest.raises(logic.BenchError, match="2 failures lines"):
        logic.count("failures = 0\nfailures = 0\n", "failures")


def test_a_missing_tool_or_a_failed_run_fails(tmp_path, monkeypatch):
    with pytest.raises(logic.BenchError, match="exited with code 3"):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"], tmp_path, "run.log")
    assert "failures = 0" in (tmp_path / "run.log").read_text()
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(["verilator", "--version"], tmp_path, "version.log")


def test_the_folder_is_signoffs_when_given(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.run_folder() == tmp_path / "run"
    assert (tmp_path / "run").is_dir()
