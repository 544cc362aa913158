"""Writes doc/datasheet.md from the last `signoff run` of signoff/keiband.toml, make model's curves at the three
corners and make curves (make datasheet)."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import curves, ngspice, stimulus
from .tank import F0, FS, L_COIL, Q_COIL

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "keiband"
CORNERS = curves.CORNERS
LONG_RECORDS = ROOT / "doc" / "long_records.csv"


class DatasheetError(RuntimeError):
    pass


# Sign-off rows and values

def rows(config=ROOT / "signoff" / "keiband.toml"):
    """Every [[spec]] row of the configuration and its included limits, in their order."""
    table = tomllib.loads(config.read_text())
    included = tomllib.loads((ROOT / table["include"]).read_text())
    return included.get("spec", []) + table.get("spec", [])


def read_values(path):
    """Values of each row by where they were taken, from signoff's values.csv; a row that prints more than one
    figure at a corner (both ends of a 3 sigma spread, two trim codes) keeps them all."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/keiband.toml` first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    return values


def read_report(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/keiband.toml` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} holds no verdict or spec check")
    return report


def row_status(report):
    """signoff's verdict on each row: its item, or for a stretch row, which gates nothing, its note."""
    spec = report["checks"]["spec"]
    status = {item["name"]: {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
              for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\w+), (met|missed)", note)
        if found:
            status[found.group(1)] = f"{found.group(2)} (stretch)"
    return status


def bench_figures(run, bench, corner):
    """The 'name = value' figures that a command bench printed at a corner of the run."""
    path = run / "spec" / bench / corner / "command.log"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: the run did not simulate {bench} at {corner}")
    return ngspice.parse(path.read_text())


def figure_of(run, bench, name, corners=CORNERS):
    found = {}
    for corner in corners:
        figures = bench_figures(run, bench, corner)
        if name not in figures:
            raise DatasheetError(f"the {bench} bench printed no {name} at {corner}")
        found[corner] = figures[name]
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cell(values):
    return "" if not values else " / ".join(f"{value:.4g}" for value in values)


def number(value):
    return f"{value:.4g}"


# Views: which netlist each bench simulates

def bench_cells(config=ROOT / "signoff" / "keiband.toml"):
    """Each bench's cells (a command's cell list, or the xschem netlists that a deck includes) and the drawn
    cells, whose extraction signoff simulates."""
    table = tomllib.loads(config.read_text())
    drawn = {entry["name"] for entry in table.get("cell", []) if "layout" in entry}
    cells = {}
    for bench in table.get("bench", []):
        listed = bench.get("cell", [])
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            listed = re.findall(r"build/xschem/(\w+)\.spice", text)
        cells[bench["name"]] = {listed} if isinstance(listed, str) else set(listed)
    return cells, drawn


def view(bench, cells, drawn, extracted):
    """The view a figure comes from, as the datasheet names it."""
    core = extracted and bool(cells.get(bench, set()) & drawn)
    if bench == "model":
        return "model, parameters from the extracted core" if core else "model, parameters from schematics"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed"
    return "extracted" if core else "schematic"


def conditions(row):
    if "samples" in row:
        # signoff draws a row's mismatch samples at tt unless the row names its corners
        corners = row.get("corners", ["tt"])
        each = " at each" if len(corners) > 1 else ""
        return f"{', '.join(corners)}, {row['samples']} mismatch samples{each}, mean and 3 sigma"
    corners = row.get("corners", CORNERS)
    return "three corners" if list(corners) == list(CORNERS) else ", ".join(corners) + " only"


def clocked_f0_note(run, row):
    """What the centre-frequency row measures, and the same error with the comparator clocked as in the loop:
    the model bench's f0_clocked_error_pct at each corner of the run, judged on the row's own limits."""
    clocked = figure_of(run, "model", "f0_clocked_error_pct")
    missed = [corner for corner, value in clocked.items()
              if value < row.get("min", -math.inf) or value > row.get("max", math.inf)]
    figures = ", ".join(f"{value:+.3f} % at {corner}" for corner, value in clocked.items())
    verdict = (f"so there the row is missed at {', '.join(missed)}" if missed
               else "so there the row is met at the three corners")
    return (f"; the front's AC impedance peak, comparator held in reset. With the comparator clocked as in the "
            f"loop the tank rings at {figures} (model bench, f0_clocked_error_pct, this run), {verdict}. "
            "At the five crossed corners the clocked centre read -0.151 to -0.246 %, -0.244 % at 1.89 V, -40 C "
            "on fast transistors (model bench at commit fe4920f, doc/crossings.rst), so in the loop the row is "
            "missed there (open item trim-clocked-f0)")


def characteristics(spec_rows, values, status, views, notes=None):
    lines = ["| parameter | conditions | bench | view | min | typ | max | unit | limit | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], {})
        if not found:
            low = typical = high = ""
            state = "not measured in this run"
        else:
            every = [(value, where) for where, list_ in found.items() for value in list_]
            (low_value, low_at), (high_value, high_at) = min(every), max(every)
            several = len(found) > 1
            low = number(low_value) + (f" ({low_at})" if several else "")
            high = number(high_value) + (f" ({high_at})" if several else "")
            if "samples" in row:
                at_tt = [values_ for where, values_ in found.items() if where.split(",")[0] == "tt"]
                typical = number(sum(at_tt[0]) / len(at_tt[0])) + " mean" if at_tt else ""
            else:
                typical = cell(found.get("tt", []))
            state = status.get(row["name"], "not judged")
        note = (notes or {}).get(row["name"], "")
        lines.append(f"| {row.get('about', row['figure'])} | {conditions(row)}{note} | {bench} | {views[bench]} | {low} | "
                     f"{typical} | {high} | {row.get('unit', '')} | {limit_text(row)} | {state} |")
    return "\n".join(lines)


# The run and the tree

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def run_inputs(report, root=ROOT):
    """How many of the run's recorded input files (netlists, decks, layout) the tree still holds unchanged."""
    inputs = report.get("inputs", {})
    changed = [name for name, digest in inputs.items()
               if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    return len(inputs), changed


def identity(report, report_path):
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    total, changed = run_inputs(report)
    written = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    inputs = (f"all {total} of its recorded inputs match the tree" if not changed else
              f"{len(changed)} of its {total} recorded inputs differ from the tree ({', '.join(changed[:3])}"
              f"{' and more' if len(changed) > 3 else ''})")
    return (f"the `signoff run` of signoff/keiband.toml in build/signoff/keiband (verdict {report['verdict']}, "
            f"report written {written:%Y-%m-%d %H:%M} UTC, {inputs}), in a tree at commit {commit}"
            + (" with uncommitted changes" if dirty else ""))


# Pins

PINS = {
    "vdd": ("supply", "1.71 to 1.89 V"),
    "vss": ("supply", "ground"),
    "inp": ("input", "RF input at 432 MHz, AC-coupled inside, from a 50 Ohm source; -6 dBFS is {tone} mV peak "
                     "differential"),
    "lp": ("analog", "the off-core coil, 20 nH with Q 8 at 432 MHz, and its centre tap"),
    "clk": ("input", "576 MHz CMOS clock from the system PLL; the sampling instant follows its rising edge"),
    "sinp": ("input", "576 MHz DAC sine, {sine} V peak each side about vdd/2, from a 50 Ohm source"),
    "f_trim": ("input", "tank capacitance; more code is more capacitance and a lower f0"),
    "q_trim": ("input", "Q-enhancement tail above a 0.88 mA fixed part, 10 uA a step"),
    "p_trim": ("input", "delay of the comparator clock (clks), about 10 ps a step at tt"),
    "dout": ("output", "bitstream, CMOS, one decision a clock period"),
    "clkout": ("output", "clock for the deserializer"),
}
PAIRS = {"inn": "inp", "ln": "lp", "lct": "lp", "sinn": "sinp"}


def read_pins(path=ROOT / "spice" / "keiband.spice", name="keiband"):
    """The ports of a subckt in their order, with numbered ports joined into buses (f_trim0..5 as f_trim[5:0])."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            lines, inside = words[2:], True
        elif inside and line.startswith("+"):
            lines += line[1:].split()
        elif inside:
            break
    if not lines:
        raise DatasheetError(f"{path} has no .subckt {name}")
    ports = [word for word in lines if "=" not in word]
    buses, order = {}, []
    for port in ports:
        found = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        base = found.group(1) if found and sum(p.startswith(found.group(1)) for p in ports) > 1 else port
        if base not in buses:
            buses[base] = []
            order.append(base)
        if base != port:
            buses[base].append(int(found.group(2)))
    return [f"{base}[{max(buses[base])}:{min(buses[base])}]" if buses[base] else base for base in order]


def pin_table(pins):
    tone = f"{stimulus.TONE_AMPLITUDE * 1e3:.0f}"
    rows_, done = [], set()
    for pin in pins:
        base = pin.split("[")[0]
        key = PAIRS.get(base, base)
        if key not in PINS:
            raise DatasheetError(f"pin {pin} of the keiband subckt has no entry in keiband/datasheet.py's pin table")
        if key in done:
            continue
        done.add(key)
        group = [other for other in pins if PAIRS.get(other.split("[")[0], other.split("[")[0]) == key]
        direction, function = PINS[key]
        rows_.append(f"| {', '.join(group)} | {direction} | "
                     f"{function.format(tone=tone, sine=f'{stimulus.SINE_AMPLITUDE:g}')} |")
    return "\n".join(["| pin | direction | function |", "|---|---|---|"] + rows_)


def timing_table(run):
    p_codes = figure_of(run, "trim", "p_code")
    peak = (stimulus.SINE_PEAK - stimulus.CLOCK_DELAY) * 1e12
    codes = ", ".join(f"{p_codes[corner]:.0f}" for corner in CORNERS)
    return "\n".join([
        "| signal | requirement | where it comes from |",
        "|---|---|---|",
        f"| clk | {FS / 1e6:.0f} MHz, 0 to vdd, {stimulus.EDGE * 1e12:.0f} ps edges, {stimulus.R_SOURCE} Ohm source; "
        "its rising mid-edge is the reference for the rows below | the benches' clock source |",
        f"| sinp - sinn | {FS / 1e6:.0f} MHz, {stimulus.SINE_AMPLITUDE:g} V peak each side about vdd/2, "
        f"{stimulus.R_SOURCE} Ohm source; the peak of v(sinp) - v(sinn) lies {peak:.0f} ps after the clk rising "
        "mid-edge | interface requirement of the IP; the p_trim search then centres the sampling instant on the "
        f"DAC pulse with codes {codes} at {', '.join(CORNERS)} (trim bench, this run) |",
        "| dout | changes 1.05 to 1.29 ns after each rising clkout edge and is taken on the next | chain bench and "
        "output buffer at the three corners, as quoted in the README's pin table, not measured in this run |",
    ])


def trim_table(run):
    codes = {name: figure_of(run, "trim", name) for name in ("f_code", "q_code", "p_code")}
    span = figure_of(run, "trim", "f_span_mhz")
    step = figure_of(run, "trim", "f_step_pct")
    untrimmed = figure_of(run, "trim", "f0_untrimmed_pct")
    found = lambda name: ", ".join(f"{codes[name][corner]:.0f}" for corner in CORNERS)
    return "\n".join([
        f"| pin | step and range | search at test | codes at {', '.join(CORNERS)} |",
        "|---|---|---|---|",
        "| f_trim[5:0] | binary MIM bank, LSB 28.5 fF; span "
        + ", ".join(f"{span[corner]:.1f}" for corner in CORNERS) + " MHz, largest step "
        + ", ".join(f"{step[corner]:.3f}" for corner in CORNERS) + " % of f0; untrimmed (code 32) "
        + ", ".join(f"{untrimmed[corner]:+.2f}" for corner in CORNERS) + " % | "
        "AC impedance peak of the front on the coil at every eighth code, then at each code between the two that "
        "enclose 432 MHz; the nearest code is taken with both neighbours simulated. It runs before and again "
        f"after the Q search. | {found('f_code')} |",
        "| q_trim[6:0] | 10 uA a step of pair tail above 0.88 mA | AC Q at every 16th code climbing from code 0, "
        "then seven codes about the code interpolated on 1/Q; a code with Re Z(f0) < 0 or a Q that falls again "
        "ends the climb, because the tank oscillates there. The AC target is then raised by the loss that a "
        "ring-down at 0.1 V with the DAC switching adds, and the search is repeated. An answer on code 0 or 127 "
        f"fails. | {found('q_code')} |",
        "| p_trim[3:0] | clks delay, 16 codes | clkbuf delay at each code plus the StrongARM's aperture, against "
        "the DAC pulse centre from the dacpulse deck; the nearest code is taken and code 0 or 15 fails. In a "
        f"system, p_trim is set once by minimizing the in-band noise with the input off. | {found('p_code')} |",
    ])


# Curves

def model_files(build, corner):
    return {"levels": build / f"model_{corner}_levels.txt", "tones": build / f"model_{corner}_tones.txt",
            "spectrum": build / f"model_{corner}_spectrum.png"}


def model_curves(build):
    """The model's level and tone curves at every corner; a missing or garbled file fails."""
    levels, tones = {}, {}
    for corner in CORNERS:
        files = model_files(build, corner)
        for path in files.values():
            if not path.exists():
                raise DatasheetError(f"{path} is missing: run make model CORNER={corner}")
        try:
            x, modes = curves.read_model_table(files["levels"], "level_dbfs")
            levels.update({(corner, mode): (x, sndr) for mode, sndr in modes.items()})
            x, modes = curves.read_model_table(files["tones"], "tone_mhz")
            tones.update({(corner, mode): (x, sndr) for mode, sndr in modes.items()})
        except curves.CurveError as error:
            raise DatasheetError(str(error)) from None
    return levels, tones


def range_table(levels):
    lines = ["| corner, dither mode | peak SNDR | at level | 0 dB from | dynamic range |", "|---|---|---|---|---|"]
    for (corner, mode), (x, sndr) in levels.items():
        try:
            span, low, peak, bounded = curves.dynamic_range(x, sndr)
        except curves.CurveError as error:
            lines.append(f"| {curves.mode_label(corner, mode)} | | | | none: {error} |")
            continue
        lines.append(f"| {curves.mode_label(corner, mode)} | {np.nanmax(sndr):.1f} dB | {peak:g} dBFS | "
                     f"{low:g} dBFS | {'' if bounded else 'at least '}{span:g} dB |")
    return "\n".join(lines)


def tone_table(tones):
    lines = ["| corner, dither mode | lowest SNDR | at tone (MHz, folded) | highest SNDR | records with no tone |",
             "|---|---|---|---|---|"]
    for (corner, mode), (x, sndr) in tones.items():
        finite = np.isfinite(sndr)
        if not finite.any():
            lines.append(f"| {curves.mode_label(corner, mode)} | | | | all {len(x)} |")
            continue
        worst = int(np.nanargmin(sndr))
        lines.append(f"| {curves.mode_label(corner, mode)} | {sndr[worst]:.1f} dB | {x[worst]:.4f} | "
                     f"{np.nanmax(sndr):.1f} dB | {int((~finite).sum())} of {len(x)} |")
    return "\n".join(lines)


def ac_curves(build):
    try:
        tables = {key: curves.read_curves(key, build / curves.TABLES[key].name) for key in curves.TABLES}
    except curves.CurveError as error:
        raise DatasheetError(str(error)) from None
    for key, (found, _) in tables.items():
        if missing := [corner for corner in CORNERS if corner not in found]:
            raise DatasheetError(f"{build / curves.TABLES[key].name} has no rows at {', '.join(missing)}: run make curves")
    return tables


def tank_table(tables):
    (f0, _), (q, _) = tables["f0"], tables["q"]
    lines = ["| corner | f0 at f_trim 0 | f0 at f_trim 63 | f_trim for 432 MHz | f_trim codes with Re Z < 0 "
             f"at q_trim {curves.Q_HELD} | Q at q_trim 0 | first q_trim code with Re Z(f0) < 0 |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        ftable, qtable = f0[corner], q[corner]
        growing_f = [f"{code:.0f}" for code in ftable[ftable[:, 3] < 0, 0]]
        growing_q = qtable[qtable[:, 3] < 0, 0]
        lines.append(f"| {corner} | {ftable[0, 1]:.1f} MHz | {ftable[-1, 1]:.1f} MHz | {curves.code_for(ftable)} | "
                     f"{', '.join(growing_f) or 'none'} | {qtable[0, 2]:.1f} | "
                     f"{f'{growing_q[0]:.0f}' if len(growing_q) else 'none up to 127'} |")
    return "\n".join(lines)


def rout_table(tables, run):
    rout, _ = tables["rout"]
    sized = bench_figures(run, "size", "ss_1v71_m40").get("rout_kohm")
    lines = ["| corner | Rout at 432 MHz, worse data state | Cout at 432 MHz, data 1 |", "|---|---|---|"]
    for corner in CORNERS:
        table = rout[corner]
        worst = np.minimum(table[:, 1], table[:, 2])
        at = lambda column: float(np.exp(np.interp(np.log(F0), np.log(table[:, 0]), np.log(column))))
        lines.append(f"| {corner} | {at(worst):.0f} kOhm | {at(table[:, 3]):.0f} fF |")
    return "\n".join(lines), sized


# Power, noise, layout and open items

def curve_cpu(build):
    """The CPU time that make curves recorded, as a phrase."""
    path = build / "curves_cpu.txt"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make curves")
    found = re.search(r"# total ([\d.]+) s of CPU, ([\d.]+) s of wall time, (\d+) runs at a time", path.read_text())
    if not found:
        raise DatasheetError(f"{path} holds no total line")
    return (f"{float(found.group(1)) / 60:.1f} CPU minutes and {float(found.group(2)) / 60:.1f} minutes of wall "
            f"time with {found.group(3)} runs at a time")


def read_pending(path=ROOT / "signoff" / "pending"):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}: the row {key} has no reason of three words or more")
        items.append((key, reason.strip()))
    return items


def layout_size(path=ROOT / "doc" / "layout.rst"):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    found = re.search(r"The cell is ([\d.]+) um by ([\d.]+) um, ([\d ]+) um", path.read_text().replace("\n", " "))
    if not found:
        raise DatasheetError(f"{path} gives no cell size ('The cell is W um by H um, A um²')")
    return float(found.group(1)), float(found.group(2)), float(found.group(3).replace(" ", ""))


def long_records(path=LONG_RECORDS):
    """The table of whole-circuit records against the model on the same stimulus (doc/long_runs.rst)."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    columns = ("corner", "tone_mhz", "cycles", "transistor_sndr_db", "transistor_tone_dbfs", "model_sndr_db",
               "model_tone_dbfs")
    if not records or any(record.get(column) in (None, "") for record in records for column in columns):
        raise DatasheetError(f"{path} has no records or a record with an empty column")
    lines = ["| corner | tone (MHz) | cycles | transistors, SNDR | transistors, tone | model, SNDR | model, tone |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['corner']} | {record['tone_mhz']} | {record['cycles']} | {record['transistor_sndr_db']} dB "
                     f"| {record['transistor_tone_dbfs']} dBFS | {record['model_sndr_db']} dB | {record['model_tone_dbfs']} dBFS |")
    return "\n".join(lines)


# The document

DIAGRAM = """```
 inp,inn --> gm_in ------------------+---- lp,ln ---- coil (off core, centre tap lct)
                                     |      |-- captrim (f_trim[5:0])
 sinp,sinn --> dacbias --> core: DAC main --+-- Q-enhancement pair <-- qtrim (q_trim[6:0])
                           core: DAC aux ---+-- tankcm (holds lct at vdd/2)
                                 |          |
                                sum <-R_sum-+          por --> pair gate bias at power-up
                                 |
 clk --> clkbuf --(p_trim[3:0])--> strongarm --> L1 --> L2 --> L3 --> L4 --> swdrv --> DAC switches
            |                          ^ditp,ditn               |
            |                          |                        +--> outbuf --> dout
            +--> dithergen: LFSR taps 1, 3, 7 at 4:2:1 + low-pass of dout <--------+
            |    (own flops, preset by the loop's por)
            +-- clkout
```"""


def document(run, build, doc, spec_rows=None, pins_path=ROOT / "spice" / "keiband.spice",
             pending_path=ROOT / "signoff" / "pending", layout_path=ROOT / "doc" / "layout.rst",
             records_path=LONG_RECORDS):
    report_path = run / "report.json"
    report = read_report(report_path)
    values = read_values(run / "spec" / "values.csv")
    spec_rows = rows() if spec_rows is None else spec_rows
    cells, drawn = bench_cells()
    extracted = "build/layout/core.gds" in report.get("inputs", {})
    views = {name: view(name, cells, drawn, extracted) for name in {row["figure"].split(".")[0] for row in spec_rows}}
    pins = read_pins(pins_path)
    levels, tones = model_curves(build)
    tables = ac_curves(build)
    pending = read_pending(pending_path)
    width, height, area = layout_size(layout_path)
    area_text = f"{area:,.0f}".replace(",", " ")
    if not (doc / "core_layout.png").exists():
        raise DatasheetError(f"{doc / 'core_layout.png'} is missing: run make layout")
    power = figure_of(run, "modulator", "power_mw")
    noise = {name: figure_of(run, "model", name) for name in ("tank_noise_estimate_pa", "comparator_noise_estimate_mv")}
    rout, sized = rout_table(tables, run)
    notes = {row["name"]: clocked_f0_note(run, row) for row in spec_rows if row["name"] == "f0_trimmed"}

    # plots: the model's curves drawn here, the spectrum copied, the AC curves drawn by make curves
    shutil.copyfile(model_files(build, "tt")["spectrum"], doc / "datasheet_spectrum.png")
    curves.plot_sndr(levels, doc / "datasheet_levels.png", "keiband model, SNDR against input level (make model)",
                     "input level (dBFS)")
    curves.plot_sndr(tones, doc / "datasheet_tones.png", "keiband model, SNDR against tone at -6 dBFS (make model)",
                     "tone after folding to fs/4 (MHz)")
    for key, (path, plot, title) in curves.PLOTS.items():
        found, made = tables[key]
        plot(found, doc / path.name, f"{title.format(q=curves.Q_HELD)}\n{made}")
    made_curves = tables["f0"][1]
    modes = list(dict.fromkeys(mode for _, mode in levels if mode))
    dither = (" A 17-stage LFSR puts dither on a second input pair of the comparator, and a low-pass of the "
              "decisions is fed back there against them, so that the loop neither sticks nor goes dead for weak "
              "inputs (doc/loop.rst).") + (
        f" The model's curves are given for each dither mode ({', '.join(modes)})." if modes else "")
    cpu = curve_cpu(build)
    powerup = next((reason for key, reason in pending if key == "powerup"), None)
    powerup_runs = {path.parent.name: ngspice.parse(path.read_text()).get("t_powerup_ns")
                    for path in sorted((run / "spec" / "powerup").glob("*/run.log"))}
    corner_list = ", ".join(CORNERS)

    parts = [
        f"*Generated by `make datasheet` (keiband/datasheet.py) from {identity(report, report_path)}, from "
        f"`make model CORNER=C` at {corner_list} (build/model_C_*) and from {made_curves}. Edit the generator, "
        "not this file.*",
        "",
        "# keiband datasheet",
        "",
        "keiband is a SKY130 IP block that digitises the 432 MHz input of a sub-GHz radio directly. It is a "
        "second-order LC bandpass sigma-delta modulator sampled at 576 MHz, so the carrier at 3fs/4 folds to fs/4, "
        "and it gives a 1-bit stream. An off-core 20 nH coil and an on-chip MIM bank form the tank, a cross-coupled "
        "pair lifts its working Q to 74, and a cascoded sinusoidal DAC feeds each decision back as a raised-cosine "
        "current pulse. The DAC's measured output resistance and capacitance are taken out of the pair's Gm and the "
        "tank capacitor." + dither,
        "",
        "## Features",
        "",
        "- 1-bit bandpass modulator at fs = 576 MHz for a 432 MHz carrier, 4 MHz band about fs/4 (OSR 72)",
        "- sine-shaped feedback with one period of excess loop delay (f1,1 into the tank, f2,1 = 1/4 before sampling)",
        "- cascoded, degenerated sinusoidal DAC with its own reference",
        "- trim pins for the tank capacitance (6 bits), the Q-enhancement tail (7 bits) and the sampling delay (4 bits)",
        "- LFSR dither and a low-pass of the decisions at the comparator against the stuck state of weak inputs "
        "(the -40 dBFS row is open, see below)",
        "- 1.71 to 1.89 V, -40 to 105 C, SKY130 devices only (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1, "
        "res_high_po)",
        "- real-number SystemVerilog model (Verilator) whose parameters come from block simulations at each corner",
        "- 1:8 output deserializer in SystemVerilog (rtl/deser.sv), through the stock OpenROAD flow on sky130hd",
        "",
        DIAGRAM,
        "",
        "## Pins",
        "",
        "The pins are those of the subckt keiband in spice/keiband.spice.",
        "",
        pin_table(pins),
        "",
        "### Interface timing",
        "",
        timing_table(run),
        "",
        "### Trim",
        "",
        "Every code is found at test by the searches of the trim bench (keiband/searches.py over the tables of "
        "keiband/trim.py, keiband/alignment.py for p_trim), which the trim, modulator and model benches each run. "
        "The codes below are the trim bench's in this run. f_trim and q_trim are searched at the supply and "
        "temperature of use and searched again when either moves: codes searched at 1.8 V, 27 C and held were "
        "seen to fail the Q row at 1.71 V, 105 C (typical transistors) and at 1.89 V, -40 C (fast), and the "
        "centre-frequency row at 105 C (fast). Those held-code runs were made outside the project's benches and "
        "are not kept.",
        "",
        trim_table(run),
        "",
        "## Operating conditions",
        "",
        "| quantity | min | typ | max | unit |",
        "|---|---|---|---|---|",
        "| supply vdd | 1.71 | 1.8 | 1.89 | V |",
        "| temperature | -40 | 27 | 105 | C |",
        f"| clock clk | | {FS / 1e6:.0f} | | MHz |",
        f"| carrier | | {F0 / 1e6:.0f} | | MHz |",
        "| signal band, about the carrier | | 4 | | MHz |",
        f"| coil across lp, ln (differential, centre tap on lct) | | {L_COIL * 1e9:.0f} nH, Q {Q_COIL:g} at 432 MHz | | |",
        "",
        "The corners are tt (1.8 V, 27 C), ss_1v71_m40 (1.71 V, -40 C, slow, res and cap high) and ff_1v89_105 "
        "(1.89 V, 105 C, fast, res and cap low).",
        "",
        "## Electrical characteristics",
        "",
        "Every figure comes from the signoff run named at the top. min and max are over the corners (or the "
        "mismatch samples) with the corner where each was taken, and typ is the tt figure; a row that prints two "
        "figures at a corner gives both. Extracted means the drawn core from its extraction (capacitance only) "
        "with the other blocks from their schematics, with junction areas and estimated wire loads.",
        "",
        characteristics(spec_rows, values, row_status(report), views, notes),
        "",
        "## Typical curves",
        "",
        "The model's curves come from `make model CORNER=C` (the model bench with KEIBAND_MODEL_CURVE set, its "
        "parameters from block simulations of the extracted core at that corner), the AC curves from "
        f"{made_curves} (`python3 -m keiband.curves run`, the trim searches' tank deck and the dacac deck's circuit "
        f"through `signoff sim curves/curves.toml curves --corner C`, extracted core, {cpu}).",
        "",
        "![model output spectrum at -6 dBFS, tt](datasheet_spectrum.png)",
        "",
        "Output spectrum of the model at tt for a -6 dBFS input, on the band's worst tone (make model CORNER=tt).",
        "",
        "![model, SNDR against input level](datasheet_levels.png)",
        "",
        "The dynamic range is the span from the lowest level at and above which the SNDR stays at or above 0 dB "
        "up to the level of the peak SNDR, read on the sweep's own levels without interpolation. A level whose "
        "record carries no tone (a cross in the plot) counts as under 0 dB.",
        "",
        range_table(levels),
        "",
        "![model, SNDR against tone](datasheet_tones.png)",
        "",
        tone_table(tones),
        "",
        "Whole-circuit records near the band centre outside CI (make sim, core from its schematic), against the "
        "model on the same tone, level and length, silent and on four noise seeds (doc/long_runs.rst):",
        "",
        long_records(records_path),
        "",
        "![f0 against f_trim](datasheet_f0_ftrim.png)",
        "",
        "![Q against q_trim](datasheet_q_qtrim.png)",
        "",
        f"The f0 curve holds q_trim at {curves.Q_HELD}, as the first f search does. The Q curve is taken at the "
        "f_trim code interpolated to 432 MHz on the f0 curve. Past the code where Re Z(f0) turns negative the "
        "tank oscillates, and the AC sweep shows a resonance of a believable |Q| there, which is why the Q search "
        "refuses those codes.",
        "",
        tank_table(tables),
        "",
        "![DAC Rout against frequency](datasheet_rout.png)",
        "",
        "The DAC alone, pair unbiased, both data states, from the dacac deck's circuit. The size bench's figure "
        "at 432 MHz in the signoff run is "
        + (f"{sized:.0f} kOhm at ss_1v71_m40." if sized is not None else "missing from its log."),
        "",
        rout,
        "",
        "## Power",
        "",
        "| corner | supply power, whole modulator |",
        "|---|---|",
        *[f"| {corner} | {power[corner]:.2f} mW |" for corner in CORNERS],
        "",
        "These are the modulator bench's figures in the signoff run (transistors, extracted core, averaged over "
        "the 256-cycle record with a -6 dBFS input); the power row holds 10 mW at tt alone. Power is not broken "
        "down by block: the whole-circuit deck feeds every block from one supply source and no bench measures a "
        "block's own supply current.",
        "",
        "## Power-up",
        "",
        ("In the signoff run the powerup bench read, after a 10 ns supply ramp: "
         + ", ".join(f"{value:.0f} ns at {corner}" if value is not None else f"no t_powerup_ns at {corner}"
                     for corner, value in powerup_runs.items()) + "."
         if powerup_runs else
         "The signoff run does not run the powerup bench, because no row reads it."),
        ("Its open item in signoff/pending says: " + powerup.rstrip(".") + "." if powerup
         else "signoff/pending holds no powerup row."),
        "",
        "## Noise",
        "",
        "| corner | tank noise current at f0 | noise at the comparator input, 1 to 20 GHz |",
        "|---|---|---|",
        *[f"| {corner} | {noise['tank_noise_estimate_pa'][corner]:.1f} pA/rtHz | "
          f"{noise['comparator_noise_estimate_mv'][corner]:.3f} mV rms |" for corner in CORNERS],
        "",
        "These are estimates from .noise of the front at the working codes with the DAC held and the clocks "
        "stopped, printed by the model bench in the signoff run, which adds them to the model as seeded "
        "sequences. ngspice has no periodic noise analysis, so the switching DAC's noise, the StrongARM's own "
        "noise and clock jitter are not in them.",
        "",
        "## Layout",
        "",
        f"The core (DAC switching core, R_sum and the Q-enhancement pair) is drawn in Magic and is {width:g} um by "
        f"{height:g} um, {area_text} um² (doc/layout.rst, Floorplan). The other blocks are schematic and are not "
        "drawn yet, so the block's total area is not known.",
        "",
        "![drawn core (Magic, KLayout plot)](core_layout.png)",
        "",
        "## Open items",
        "",
        "Each row of signoff/pending with its reason, as CI prints them:",
        "",
        "| item | reason |",
        "|---|---|",
        *[f"| {key} | {reason} |" for key, reason in pending],
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        out = Path(args.out)
        text = document(Path(args.run), Path(args.build), out.parent)
        out.write_text(text)
    except (DatasheetError, curves.CurveError, KeyError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
