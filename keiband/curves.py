"""Datasheet curves: the model's SNDR curves, and AC sweeps of the tank and the DAC (make curves)."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import ngspice, searches, stimulus, tankac
from .tank import F0

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNERS = ("tt", "ss_1v71_m40", "ff_1v89_105")
CONFIG = "curves/curves.toml"

F_CODES = list(range(0, 64, 8)) + [63]
Q_CODES = list(range(0, 128, 8)) + [127]
Q_HELD = searches.Q_START  # the f search's first pass holds q_trim here
Q_SPAN, Q_STEP = 80e6, 100e3  # wide enough for the low Q of code 0, fine enough for the Q near the pole
ROUT_SWEEP = "dec 20 10meg 10g"

# tables that make curves writes, one row per corner and code (or frequency)
TABLES = {"f0": BUILD / "curves_f0_ftrim.txt", "q": BUILD / "curves_q_qtrim.txt", "rout": BUILD / "curves_rout.txt"}
COLUMNS = {"f0": ["code", "f0_mhz", "q", "re_z_ohm"], "q": ["code", "f0_mhz", "q", "re_z_ohm"],
           "rout": ["frequency_hz", "rout_d1_kohm", "rout_d0_kohm", "cout_d1_ff"]}


class CurveError(RuntimeError):
    pass


# Model curves (make model with KEIBAND_MODEL_CURVE set)

SNDR_COLUMN = re.compile(r"^sndr(?:_(\w+?))?_db$")


def read_model_table(path, first):
    """A whitespace table whose header names `first` and then one sndr_MODE_db (or sndr_db) column per dither
    mode; returns the first column and the SNDR of each mode ('' for a single mode), NaN where no tone."""
    path = Path(path)
    if not path.exists():
        raise CurveError(f"{path} is missing: run make model CORNER=... (it writes the model's curves)")
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("#").split() if lines and lines[0].startswith("#") else []
    if len(names) < 2 or names[0] != first:
        raise CurveError(f"{path}: the first line must be '# {first} sndr_MODE_db ...'")
    modes = []
    for name in names[1:]:
        found = SNDR_COLUMN.match(name)
        if not found:
            raise CurveError(f"{path}: column {name} is not sndr_db or sndr_MODE_db")
        modes.append(found.group(1) or "")
    if len(set(modes)) != len(modes):
        raise CurveError(f"{path}: a dither mode appears twice")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise CurveError(f"{path}: needs at least two rows of {len(names)} columns")
    if not np.all(np.isfinite(data[:, 0])):
        raise CurveError(f"{path}: the {first} column has a gap")
    order = np.argsort(data[:, 0])
    data = data[order]
    return data[:, 0], {mode: data[:, k + 1] for k, mode in enumerate(modes)}


def dynamic_range(levels, sndr):
    """Span from the lowest level at and above which SNDR stays at or above 0 dB, up to the level of the
    peak SNDR, on the sweep's own levels (not interpolated). NaN (a record with no tone) counts as below 0 dB.

    Returns (span_db, lowest_level, peak_level, bounded); bounded is False where the sweep's lowest level
    already passes, so the range is at least the span.
    """
    levels, sndr = np.asarray(levels, float), np.asarray(sndr, float)
    if len(levels) != len(sndr) or not len(levels):
        raise CurveError("levels and SNDR differ in length")
    if not np.any(np.isfinite(sndr)):
        raise CurveError("no level carries a tone")
    order = np.argsort(levels)
    levels, sndr = levels[order], sndr[order]
    peak = int(np.nanargmax(sndr))
    if not sndr[peak] >= 0:
        raise CurveError("the SNDR stays under 0 dB at every level")
    low = peak
    while low > 0 and np.isfinite(sndr[low - 1]) and sndr[low - 1] >= 0:
        low -= 1
    return float(levels[peak] - levels[low]), float(levels[low]), float(levels[peak]), low > 0


def mode_label(corner, mode):
    return f"{corner}, dither {mode}" if mode else corner


# AC sweeps, run as a command bench at one corner

def sweep(name, which, codes, f_code, q_code, vdd, frequencies):
    """The tank's impedance over the codes of one trim word in one ngspice run (the trim searches' deck), with
    the resonance at each code. A code whose sweep holds no resonance is kept as NaN and printed."""
    start, stop, points = frequencies
    lines = [".control"]
    for code in codes:
        lines += [stimulus.alter_pins(which, code, vdd).strip(), f"ac lin {points} {start:.6g} {stop:.6g}",
                  "let zr = real(v(lp) - v(ln))", "let zi = imag(v(lp) - v(ln))", f"wrdata {name}_{code}.txt zr zi",
                  "destroy all"]
    lines.append(".endc")
    body = "iinject ln lp dc 0 ac 1\n" + "\n".join(lines)
    ngspice.run(name, ngspice.deck(f"{name}: tank impedance over {which} codes", tankac.front_deck(f_code, q_code, body)))
    rows = []
    for code in codes:
        frequency, columns = ngspice.table(f"{name}_{code}.txt", ["zr", "zi"])
        try:
            found = tankac.resonance(frequency, columns["zr"] + 1j * columns["zi"])
            rows.append([code, found["f0"] / 1e6, found["q"], found["re_z"]])
        except ValueError as error:
            print(f"# {which} code {code}: no resonance read ({error})", file=sys.stderr)
            rows.append([code, math.nan, math.nan, math.nan])
    return np.array(rows)


def code_for(table, target=F0):
    """The f_trim code whose f0 is nearest the target, interpolated on the swept codes."""
    codes, f0 = table[:, 0], table[:, 1] * 1e6
    keep = np.isfinite(f0)
    if keep.sum() < 2:
        raise CurveError("the f0 sweep holds fewer than two resonances")
    order = np.argsort(f0[keep])
    return int(round(float(np.interp(target, f0[keep][order], codes[keep][order]))))


def rout_sweep():
    """The DAC's differential output admittance against frequency in both data states, pair unbiased, from
    the dacac deck's circuit."""
    body = ngspice.bench_body("benches/dacac.sp")
    circuit = body[:body.lower().index(".control")]
    control = [".control", "alterparam ion=0"]
    for state in (1, 0):
        control += [f"alterparam dstate={state}", "reset", f"ac {ROUT_SWEEP}",
                    "let yr = real((-i(vtp) + i(vtn)) / 2)", "let yi = imag((-i(vtp) + i(vtn)) / 2)",
                    f"wrdata rout_d{state}.txt yr yi", "destroy all"]
    control.append(".endc")
    ngspice.run("rout", ngspice.deck("curves: DAC output admittance against frequency", circuit + "\n".join(control),
                                     includes=()))
    frequency, d1 = ngspice.table("rout_d1.txt", ["yr", "yi"])
    other, d0 = ngspice.table("rout_d0.txt", ["yr", "yi"])
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise ngspice.SimulationError("the two data states were swept at different frequencies")
    return np.column_stack([frequency, 1e-3 / d1["yr"], 1e-3 / d0["yr"], 1e15 * d1["yi"] / (2 * math.pi * frequency)])


def bench():
    folder, _, _ = ngspice.environment()
    vdd = searches.corner_vdd()
    f0 = sweep("fcurve", "f_trim", F_CODES, 0, Q_HELD, vdd, tankac.COARSE)
    f_code = code_for(f0)
    centre = float(np.interp(f_code, f0[:, 0], f0[:, 1])) * 1e6
    q = sweep("qcurve", "q_trim", Q_CODES, f_code, 0, vdd,
              (centre - Q_SPAN / 2, centre + Q_SPAN / 2, int(Q_SPAN / Q_STEP) + 1))
    rout = rout_sweep()
    for key, table in (("f0", f0), ("q", q), ("rout", rout)):
        np.savetxt(folder / f"{key}.txt", table, fmt="%.6g", header=" ".join(COLUMNS[key]))

    growing = q[(q[:, 3] < 0), 0]
    worst = np.minimum(rout[:, 1], rout[:, 2])
    figures = {"f_code": f_code, "f0_code0_mhz": f0[0, 1], "f0_code63_mhz": f0[-1, 1],
               "q_code0": q[0, 2], "first_growing_code": growing[0] if len(growing) else -1,
               "rout_kohm_432": float(np.exp(np.interp(math.log(F0), np.log(rout[:, 0]), np.log(worst))))}
    ngspice.report(figures)


# make curves: the bench at the three corners through signoff, then the tables and plots

def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (found.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def simulate(corner, out):
    """One signoff sim of the curves bench; returns the CPU seconds of signoff and everything it waited for."""
    log = out.parent / f"{corner}.log"
    command = ["signoff", "sim", "-j", "1", CONFIG, "curves", "--corner", corner, "--out", str(out)]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise CurveError(f"signoff sim of the curves bench at {corner} failed; see {log}")
    return usage.ru_utime + usage.ru_stime


def run(corners=CORNERS, jobs=2):
    top = BUILD / "curves"
    top.mkdir(parents=True, exist_ok=True)
    seconds, errors, queue = {}, [], list(corners)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not queue:
                    return
                corner = queue.pop(0)
            try:
                cpu = simulate(corner, top / corner)
                with lock:
                    seconds[corner] = cpu
            except CurveError as error:
                with lock:
                    errors.append(str(error))

    started = time.time()
    threads = [threading.Thread(target=worker) for _ in range(min(jobs, len(corners)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise CurveError("; ".join(errors))

    made = f"make curves at commit {commit()}"
    for key, path in TABLES.items():
        rows = []
        for corner in corners:
            table = np.loadtxt(top / corner / "spec" / "curves" / corner / f"{key}.txt", ndmin=2)
            rows += [[corner] + [f"{value:.6g}" for value in row] for row in table]
        text = [f"# {made}", "# corner " + " ".join(COLUMNS[key])] + [" ".join(row) for row in rows]
        path.write_text("\n".join(text) + "\n")
    cpu = sum(seconds.values())
    (BUILD / "curves_cpu.txt").write_text(
        f"# {made}\n# corner cpu_s\n" + "".join(f"{corner} {seconds[corner]:.1f}\n" for corner in corners)
        + f"# total {cpu:.1f} s of CPU, {time.time() - started:.0f} s of wall time, {jobs} runs at a time\n")
    plot_all()
    print(f"make curves: {cpu / 60:.1f} CPU minutes over {len(corners)} corners; tables in build/curves_*.txt, "
          "plots in doc/datasheet_*.png")


def read_curves(key, path=None):
    """A table of make curves as {corner: array}, and the line that names its run."""
    path = Path(path or TABLES[key])
    if not path.exists():
        raise CurveError(f"{path} is missing: run make curves")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# make curves") or lines[1].split()[1:] != ["corner"] + COLUMNS[key]:
        raise CurveError(f"{path} is not a table of make curves with columns {' '.join(COLUMNS[key])}")
    tables = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != len(COLUMNS[key]) + 1:
            raise CurveError(f"{path}: the line '{line}' has {len(words)} columns")
        try:
            tables.setdefault(words[0], []).append([float(word) for word in words[1:]])
        except ValueError:
            raise CurveError(f"{path}: the line '{line}' holds a word that is not a number") from None
    return {corner: np.array(rows) for corner, rows in tables.items()}, lines[0].lstrip("# ")


# Plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6, 3.2))


def finish(fig, axes, path, title, xlabel, ylabel, legend=True):
    import matplotlib.pyplot as plt
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    if legend:
        axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


STYLES = {"tt": "C0", "ss_1v71_m40": "C1", "ff_1v89_105": "C2"}
DASHES = ["-", "--", ":", "-."]


def plot_sndr(curves, path, title, xlabel, floor=None):
    """SNDR curves {(corner, mode): (x, sndr)}; records with no tone are crosses at the floor."""
    fig, axes = figure()
    modes = sorted({mode for _, mode in curves})
    finite = [value for x, sndr in curves.values() for value in sndr[np.isfinite(sndr)]]
    floor = floor if floor is not None else (min(finite) - 5 if finite else 0.0)
    for (corner, mode), (x, sndr) in curves.items():
        colour, dash = STYLES.get(corner, "C3"), DASHES[modes.index(mode) % len(DASHES)]
        axes.plot(x, sndr, dash, marker="o", ms=2.5, lw=0.8, color=colour, label=mode_label(corner, mode))
        missing = ~np.isfinite(sndr)
        if missing.any():
            axes.plot(x[missing], np.full(missing.sum(), floor), "x", color=colour, ms=5)
    if any((~np.isfinite(sndr)).any() for _, sndr in curves.values()):
        axes.plot([], [], "x", color="0.3", label="no tone in the record")
    axes.axhline(40, color="0.5", lw=0.6, ls="--")
    finish(fig, axes, path, title, xlabel, "SNDR in 4 MHz (dB)")


def plot_f0(tables, path, title):
    """f0 against f_trim; codes whose Re Z at the peak is negative, where the tank oscillates, are red crosses."""
    fig, axes = figure()
    for corner, table in tables.items():
        axes.plot(table[:, 0], table[:, 1], "o-", ms=3, lw=0.8, color=STYLES.get(corner, "C3"), label=corner)
        growing = table[:, 3] < 0
        if growing.any():
            axes.plot(table[growing, 0], table[growing, 1], "x", color="C3", ms=7)
    if any((table[:, 3] < 0).any() for table in tables.values()):
        axes.plot([], [], "x", color="C3", label="Re Z(f0) < 0: oscillates")
    axes.axhline(F0 / 1e6, color="0.5", lw=0.6, ls="--")
    finish(fig, axes, path, title, "f_trim code", "impedance peak (MHz)")


def plot_q(tables, path, title):
    """|Q| on a log scale; codes whose Re Z(f0) is negative, where the tank oscillates, are red crosses."""
    fig, axes = figure()
    for corner, table in tables.items():
        codes, q, re_z = table[:, 0], np.abs(table[:, 2]), table[:, 3]
        axes.semilogy(codes, q, "o-", ms=3, lw=0.8, color=STYLES.get(corner, "C3"), label=corner)
        growing = re_z < 0
        if growing.any():
            axes.semilogy(codes[growing], q[growing], "x", color="C3", ms=7)
    if any((table[:, 3] < 0).any() for table in tables.values()):
        axes.plot([], [], "x", color="C3", label="Re Z(f0) < 0: oscillates")
    finish(fig, axes, path, title, "q_trim code", "AC Q at the impedance peak")


def plot_rout(tables, path, title):
    fig, axes = figure()
    for corner, table in tables.items():
        worst = np.minimum(table[:, 1], table[:, 2])
        axes.loglog(table[:, 0] / 1e6, worst, lw=0.9, color=STYLES.get(corner, "C3"), label=corner)
    axes.axvline(F0 / 1e6, color="0.5", lw=0.6, ls="--")
    axes.axhline(150, color="0.5", lw=0.6, ls=":")
    finish(fig, axes, path, title, "frequency (MHz)", "Rout, worse data state (kOhm)")


PLOTS = {"f0": (ROOT / "doc" / "datasheet_f0_ftrim.png", plot_f0, "tank impedance peak against f_trim, q_trim {q}"),
         "q": (ROOT / "doc" / "datasheet_q_qtrim.png", plot_q, "tank AC Q against q_trim, f_trim nearest 432 MHz"),
         "rout": (ROOT / "doc" / "datasheet_rout.png", plot_rout, "DAC differential output resistance, pair off")}


def plot_all():
    for key, (path, plot, title) in PLOTS.items():
        tables, made = read_curves(key)
        plot(tables, path, f"{title.format(q=Q_HELD)}\n{made}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.curves")
    parser.add_argument("what", choices=["run", "bench", "plot"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    try:
        if args.what == "bench":
            bench()
        elif args.what == "plot":
            plot_all()
        else:
            run(tuple(args.corner or CORNERS), max(1, min(args.jobs, 2)))
    except (CurveError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
