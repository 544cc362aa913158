#!/usr/bin/env python3
"""The output deserializer through the stock OpenROAD flow, with its slack and violations for signoff."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "deser.sdc"
WORK = ROOT / "build" / "flow"
VARIANT = "base"
THREADS = 2
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"


class FlowError(Exception):
    pass


# report parsing
# Each parser takes a report's text, which is None when the file is missing, and raises FlowError unless
# the report gives one clean answer.

def _need(text, what):
    if text is None:
        raise FlowError(f"{what}: report missing")
    return text


def worst_slack(text, check):
    """The slack of OpenSTA's `report_worst_slack -max` (check "max") or `-min` ("min"), in ns."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", _need(text, f"{check} slack"), re.M)
    if len(found) != 1:
        raise FlowError(f"{check} slack: {len(found)} 'worst slack {check}' lines where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{check} slack: '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{check} slack: {found[0]}, no constrained path")
    return value


def route_drc_count(rpt, log):
    """Violations left by the detailed router: its report's entries, checked against its log's last count."""
    entries = len(re.findall(r"^\s*violation type:", _need(rpt, "routing DRC report"), re.M))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", _need(log, "detailed routing log"))
    if not counts:
        raise FlowError("routing DRC: no 'Number of violations' line in the detailed routing log")
    if int(counts[-1]) != entries:
        raise FlowError(f"routing DRC: the log ends on {counts[-1]} violations, the report lists {entries}")
    return entries


def antenna_count(log):
    """Antenna violations of the last check_antennas in the detailed routing log (pins, or nets if more)."""
    text = _need(log, "detailed routing log")
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("antenna: no check_antennas result in the detailed routing log")
    return max(int(nets[-1]), int(pins[-1]))


def klayout_drc_count(lyrdb):
    """Items of a KLayout report database, one for each violation."""
    try:
        root = ET.fromstring(_need(lyrdb, "KLayout DRC report"))
    except ET.ParseError as error:
        raise FlowError(f"KLayout DRC: unreadable report ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError("KLayout DRC: not a report database with categories and items")
    return len(items.findall("item"))


# the run

def read(path):
    return path.read_text(errors="replace") if path.is_file() else None


def run(cmd, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "".join(read(log).splitlines(keepends=True)[-25:])
        raise FlowError(f"{' '.join(map(str, cmd[:1] + cmd[-1:]))} failed (exit {result.returncode}), "
                        f"see {log}:\n{tail}")


def make_env():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):   # a calling make's flags stay out of the flow's
        env.pop(name, None)
    return env


def make(targets, log, env):
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", *targets], log, WORK, env)


def corner_libs():
    """The slow and fast Liberty that config.mk names, in the kit's folder."""
    text = CONFIG.read_text()
    libs = {}
    for corner in ("slow", "fast"):
        found = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=.*/(\S+\.lib)\s*$", text, re.M)
        if not found:
            raise FlowError(f"config.mk names no {corner.upper()}_LIB_FILES")
        libs[corner] = Path(os.environ["PDK_ROOT"]) / LIB_DIR / found.group(1)
        if not libs[corner].is_file():
            raise FlowError(f"{libs[corner]} is missing")
    return libs


# One openroad session a corner, with that corner's Liberty alone. The parasitics are the flow's own
# extraction at nominal RC (no RC corners), and the constraints are read again with the tree built so that
# the clock is propagated.
STA_TCL = """\
read_liberty {lib}
read_db {results}/6_final.odb
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def sta(corner, lib, env):
    """Worst setup and hold slack at one corner, from its own openroad session."""
    folder = WORK / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_TCL.format(lib=lib, results=WORK / "results/sky130hd/deser" / VARIANT, sdc=SDC))
    log = folder / f"{corner}.log"
    run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)], log, folder, env)
    text = read(log)
    if re.search(r"^\[(ERROR|WARNING)|^(Error|Warning)", text, re.M):   # check_setup and SDC troubles too
        raise FlowError(f"STA at {corner}: errors or warnings in {log}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--report-only", action="store_true", help="read the figures of the last run again")
    args = parser.parse_args()
    env = make_env()
    if not args.report_only:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        print(f"flow: make finish, then make drc, under {WORK.relative_to(ROOT)}", file=sys.stderr)
        make(["finish"], WORK / "make_finish.log", env)

        # The platform's KLayout deck checks the metal stack and the off-grid rules only, because its FEOL
        # rules are switched off there. make lvs fails as installed, and Magic DRC and netgen LVS are not run.
        make(["drc"], WORK / "make_drc.log", env)

    reports = WORK / "reports/sky130hd/deser" / VARIANT
    logs = WORK / "logs/sky130hd/deser" / VARIANT
    route_log = read(logs / "5_2_route.log")
    counts = {
        "routing DRC": route_drc_count(read(reports / "5_route_drc.rpt"), route_log),
        "KLayout DRC": klayout_drc_count(read(reports / "6_drc.lyrdb")),
        "antenna": antenna_count(route_log),
    }
    slacks = {corner: sta(corner, lib, env) for corner, lib in corner_libs().items()}
    for corner, (setup, hold) in slacks.items():
        print(f"flow: {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print("flow: " + ", ".join(f"{name} {count}" for name, count in counts.items()), file=sys.stderr)

    # worst of both corners, recovery and max-delay counted as setup and removal as hold
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
