"""Runs ngspice decks for the command benches, inside the folder and with the models that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"singular matrix|could not find a valid modelname|meas\S*\s+\S+\s+\S+.*failed!")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, which signoff sets for a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def deck(title, body, includes=("spice/keiband.spice", "spice/coil.spice")):
    """A deck with the corner's header and the listed cells, then the project's upper levels, then the body."""
    _, header, netlist = environment()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(name, text, minutes=30):
    """Run one deck in the bench's folder; return the 'name = value' lines it printed as a dict."""
    folder, _, _ = environment()
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return parse(output)


def parse(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def table(name, columns):
    """Read a wrdata file, whose columns come in (x, y) pairs, as x and the named y vectors."""
    folder, _, _ = environment()
    path = folder / name
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)}")
    return data[:, 0], {column: data[:, 2 * n + 1] for n, column in enumerate(columns)}


def report(values):
    """Print figures the way signoff reads them."""
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"the figure {name} has no value")
        print(f"{name} = {value:.6g}")


def bench_body(path, replace=None):
    """A bench deck's body, for a command that runs it under the corner's header and cells.

    The title, .end, the kit's .lib lines, .param vdd defaults and the includes of netlisted cells are dropped,
    since the header and $SIGNOFF_NETLIST supply them. replace maps whole lines (by their first words) to new text.
    """
    lines = (ROOT / path).read_text().splitlines()[1:]
    kept = []
    for line in lines:
        words = line.split()
        low = line.strip().lower()
        if low == ".end" or low.startswith(".lib") or "build/xschem/" in low or low.startswith(".param vdd"):
            continue
        if low.startswith(".include") and "spice/" in low:
            continue
        if replace and words and words[0].lower() in replace:
            line = replace[words[0].lower()]
        kept.append(line)
    return "\n".join(kept)
