"""The deserializer's benches: the self-checking bench behind the model in Verilator, the reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESERIALIZER = ROOT / "rtl" / "deser.sv"
MODEL = ROOT / "model" / "keiband.sv"
BENCH = ROOT / "benches" / "deser_tb.sv"
RESET_BENCH = ROOT / "benches" / "deser_reset_tb.sv"
BUILD_JOBS = 2


class BenchError(RuntimeError):
    pass


def run_folder():
    """SIGNOFF_DIR under signoff, build/logic when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log):
    """Run one tool in the folder, keep its output in the log and return it."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with code {done.returncode}; see {folder / log}")
    return output


def count(text, name):
    """The value of the one 'name = N' line in a bench's output, N a whole count."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"the bench printed no {name} line")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} {name} lines")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable line {lines[0]!r}")
    return int(match[1])


def model_bench(folder):
    for source in (BENCH, MODEL, DESERIALIZER):
        if not source.exists():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")
    build = folder / "deser_tb"
    shutil.rmtree(build, ignore_errors=True)
    # The model's delays come from its parameters, so Verilator cannot prove them non-zero and warns (ZERODLY).
    # It then keeps zero delays possible, which is right for any parameter file.
    run(["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-ZERODLY", "-j", BUILD_JOBS,
         "--Mdir", build, "--top-module", "deser_tb", "-o", "deser_tb", BENCH, MODEL, DESERIALIZER], folder,
        "deser_tb_build.log")
    return count(run([build / "deser_tb"], folder, "deser_tb.log"), "failures")


def reset_test(folder):
    # the bench goes first so that the deserializer, which has no timescale of its own, takes the bench's
    image = folder / "deser_reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", image, "-s", "deser_reset_tb", RESET_BENCH, DESERIALIZER], folder,
        "deser_reset_tb_build.log")
    return count(run(["vvp", "-n", image], folder, "deser_reset_tb.log"), "reset_unknowns")


def main():
    folder = run_folder()
    unknowns = reset_test(folder)
    failures = model_bench(folder)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
