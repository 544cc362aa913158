"""Writes doc/datasheet.md from the last `signoff run` of signoff/keiband.toml (make datasheet)."""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "keiband"
CORNERS = ("tt", "ss_1v71_m40", "ff_1v89_105")
# curves written by make model at each corner, and the drawn core, copied beside the datasheet
LONG_RECORDS = ROOT / "doc" / "long_records.csv"
PLOTS = [("build/model_tt_spectrum.png", "doc/model_tt_spectrum.png", "model, worst of the eight tones at tt"),
         ("build/model_tt_levels.png", "doc/model_tt_levels.png", "model, SNDR against input level at tt"),
         ("doc/core_layout.png", "doc/core_layout.png", "drawn core (Magic, KLayout plot)")]


class DatasheetError(RuntimeError):
    pass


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
            except ValueError:
                raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cell(values):
    return "" if not values else " / ".join(f"{value:.4g}" for value in values)


def table(spec_rows, values):
    lines = ["| row | figure | unit | " + " | ".join(CORNERS) + " | other | limit |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in spec_rows:
        found = values.get(row["name"], {})
        at = [found.get(corner) for corner in CORNERS]
        other = ", ".join(f"{cell(value)} ({where})" for where, value in found.items() if where not in CORNERS)
        if not found:
            other = "not measured in this run"
        lines.append(f"| {row['name']} | {row.get('about', row['figure'])} | {row.get('unit', '')} | "
                     + " | ".join(cell(value) for value in at) + f" | {other} | {limit_text(row)} |")
    return "\n".join(lines)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        report_path = RUN / "report.json"
        if not report_path.exists():
            raise DatasheetError(f"{report_path} is missing: run `signoff run signoff/keiband.toml` first")
        report = json.loads(report_path.read_text())
        values = read_values(RUN / "spec" / "values.csv")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        plots = []
        for source, target, caption in PLOTS:
            if not (ROOT / source).exists():
                raise DatasheetError(f"{source} is missing: run make model (CORNER=tt) and make layout first")
            if source != target:
                (ROOT / target).write_bytes((ROOT / source).read_bytes())
            plots.append(f"![{caption}]({Path(target).name})")
        text = "\n".join([
            "# keiband datasheet",
            "",
            f"Generated by `make datasheet` (keiband/datasheet.py) from the `signoff run` of signoff/keiband.toml "
            f"in build/signoff/keiband (verdict {report.get('verdict', 'unknown')}), in a tree at commit {commit}. "
            "Edit the generator, not this file.",
            "",
            "Each figure is the bench's value at that corner; a mismatch row gives its mean and 3 sigma under "
            "other. The model rows come from the real-number model with parameters from block simulations "
            "at the same corner, every other row from ngspice on the drawn core's extraction and the other "
            "blocks' schematics.",
            "",
            table(rows(), values),
            "",
            "## Long records against the model",
            "",
            "Whole-circuit records outside CI (make sim, core from its schematic) and the model on the same tone, "
            "level and length, with parameters fitted on the same view and corner, silent and on four noise seeds "
            "(doc/long_records.csv, doc/long_runs.rst).",
            "",
            long_records(),
            "",
            *[f"{plot}\n" for plot in plots],
        ])
        Path(args.out).write_text(text)
    except (DatasheetError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
