"""Runs the block benches at the crossed corners of crossings/crossings.toml and tabulates what they print."""

import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ss_1v71_105", "ff_1v71_105", "ff_1v89_m40", "ss_1v71_m40_low", "ff_1v89_105_high"]
LOCKED = ["tt", "ss_1v71_m40", "ff_1v89_105"]

# Longest first, so that the long command benches do not finish the run alone
BENCHES = ["modulator", "trim", "powerup", "dacpulse", "size", "chain", "aperture", "dacac", "captrim",
           "cmloop", "startup", "gmin"]

FIGURES = re.compile(r"^(\S+) (\S+): (\S+=.*)$")
ROW = re.compile(r"^row (\S+), (.*)$")
VIEWS = re.compile(r"^Not a sign-off\. (.*?); runs in ")


def parse(bench, corner, text):
    figures, rows, views, other = {}, [], "", []
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found.group(1) == bench and found.group(2) == corner:
            for pair in found.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[name.strip()] = value.strip()
            continue
        found = ROW.match(line)
        if found:
            verdict = found.group(2)
            rows.append({"row": found.group(1), "verdict": verdict,
                         "met": verdict.startswith("met")})
            continue
        found = VIEWS.match(line)
        if found:
            views = found.group(1)
        elif line.strip():
            other.append(line)
    return figures, rows, views, other


def netlist_hashes(out):
    hashes = {}
    for path in sorted((out / "netlists").glob("*")):
        if path.is_file():
            hashes[path.name] = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    return hashes


def run_job(bench, corner, top, lock, done, total):
    out = top / f"{bench}_{corner}"
    log = top / "logs" / f"{bench}_{corner}.log"

    # One thread a job; --samples 0 makes dacpulse one nominal run instead of its 40 mismatch draws
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - start

    text = log.read_text(errors="replace")
    figures, rows, views, other = parse(bench, corner, text)
    # signoff sim exits 1 for a missed row too, so only a run without figures or misses is a failure
    error = ""
    first = (text.strip().splitlines() or ["no output"])[0]
    if not figures:
        error = f"exit {process.returncode}, no figures printed: {first}"
    elif process.returncode != 0 and all(row["met"] for row in rows):
        error = f"exit {process.returncode} with every row met: {first}"
    elif other:
        error = f"unread output: {other[0]}"

    result = {"bench": bench, "corner": corner, "command": " ".join(command), "exit": process.returncode,
              "wall_s": round(wall, 1), "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "figures": figures, "rows": rows, "views": views, "other": other, "error": error,
              "netlists": netlist_hashes(out)}
    with lock:
        done.append(result)
        missed = [row["row"] for row in rows if not row["met"]]
        state = "FAILED" if error else "missed " + ", ".join(missed) if missed else "ok"
        print(f"[{len(done)}/{total}] {bench} {corner}: {state} ({wall / 60:.1f} min)", flush=True)
    return result


def git_state():
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True).stdout
    return {"head": git("rev-parse", "HEAD").strip(), "status": git("status", "--short"),
            "diff_stat": git("diff", "--stat")}


def rst_table(header, lines):
    widths = [max(len(str(row[i])) for row in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in lines:
        text.append("  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def verdict_kind(verdict):
    kind = re.split(r" on |:|,", verdict)[0]
    return kind if kind == "met" else kind.upper()


def status(run, names):
    if run is None:
        return "not run"
    if run["error"] or any(name not in run["figures"] for name in names):
        return "FAILED"
    return "ran"


def tables(results, corners, benches):
    by_key = {(r["bench"], r["corner"]): r for r in results}
    parts = []
    for bench in benches:
        runs = [by_key.get((bench, corner)) for corner in corners]
        names = []
        for run in runs:
            for name in (run["figures"] if run else {}):
                if name not in names:
                    names.append(name)
        lines = [[name] + [(run["figures"].get(name, "(none)") if run else "not run") for run in runs]
                 for name in names]
        rows = []
        for run in runs:
            for row in (run["rows"] if run else []):
                if row["row"] not in rows:
                    rows.append(row["row"])
        for row in rows:
            verdicts = []
            for run in runs:
                match = [r for r in (run["rows"] if run else []) if r["row"] == row]
                verdicts.append(verdict_kind(match[0]["verdict"]) if match else "(none)")
            lines.append([f"row {row}"] + verdicts)
        lines.append(["status"] + [status(run, names) for run in runs])
        lines.append(["minutes"] + [(f"{run['wall_s'] / 60:.1f}" if run else "(none)") for run in runs])
        parts.append(bench + "\n" + "~" * len(bench) + "\n\n" + rst_table(["figure"] + corners, lines))
    return "\n\n".join(parts) + "\n"


def summary(results):
    # A figure that a bench prints at one corner and not at another is a failure too
    printed = {}
    for run in results:
        printed.setdefault(run["bench"], set()).update(run["figures"])

    lines = []
    for run in sorted(results, key=lambda r: (r["bench"], r["corner"])):
        if run["error"]:
            lines.append(f"{run['bench']} {run['corner']}: FAILED, {run['error']}")
            continue
        missing = sorted(printed[run["bench"]] - set(run["figures"]))
        if missing:
            lines.append(f"{run['bench']} {run['corner']}: FAILED, not printed here: {', '.join(missing)}")
        for row in run["rows"]:
            if not row["met"]:
                lines.append(f"{run['bench']} {run['corner']}: row {row['row']}, {row['verdict']}")
    return lines


def netlist_versions(results):
    versions = {}
    for run in results:
        for name, digest in run["netlists"].items():
            versions.setdefault(name, {}).setdefault(digest, []).append(f"{run['bench']}_{run['corner']}")
    return {name: seen for name, seen in versions.items() if len(seen) > 1}


def write_reports(report, top):
    ordered, corners, benches = report["results"], report["corners"], report["benches"]
    with open(top / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for run in ordered:
            for name, value in run["figures"].items():
                writer.writerow([run["bench"], run["corner"], name, value])
    with open(top / "rows.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "row", "verdict"])
        for run in ordered:
            for row in run["rows"]:
                writer.writerow([run["bench"], run["corner"], row["row"], row["verdict"]])
            if run["error"]:
                writer.writerow([run["bench"], run["corner"], "(run)", "FAILED " + run["error"]])

    (top / "tables.rst").write_text(tables(ordered, corners, benches))
    problems = summary(ordered)
    (top / "summary.txt").write_text("\n".join(problems) + "\n")

    wall, cpu = report["wall_s"], report["cpu_s"]
    print(f"\nwall {wall / 60:.1f} min, cpu {cpu / 60:.1f} min over {len(ordered)} runs", flush=True)
    if report["git_start"]["diff_stat"] != report["git_end"]["diff_stat"]:
        print("the working tree changed during the run; results.json has both states")
    for name, seen in report["netlists_differing"].items():
        print(f"netlist {name} differed between runs: " +
              "; ".join(f"{digest}: {len(jobs)} runs" for digest, jobs in seen.items()))
    print("\n".join(problems) if problems else "every run printed figures and every row was met")
    print(f"tables in {top / 'tables.rst'}")
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--locked", action="store_true", help="also run the three locked corners")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report", action="store_true", help="rebuild the tables from results.json, run nothing")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 6:
        parser.error("run 1 to 6 jobs at once")
    if args.report:
        top = Path(args.out)
        return 1 if write_reports(json.loads((top / "results.json").read_text()), top) else 0

    corners = args.corner or (CROSSINGS + (LOCKED if args.locked else []))
    benches = args.bench or BENCHES
    top = Path(args.out)
    (top / "logs").mkdir(parents=True, exist_ok=True)

    # Circuits change under us, so record the tree at the start and at the end
    started = time.time()
    before = git_state()
    print(f"git diff --stat at start:\n{before['diff_stat']}", flush=True)
    cpu_before = os.times()

    queue = [(bench, corner) for bench in benches for corner in corners]
    lock, done = threading.Lock(), []

    def worker():
        while True:
            with lock:
                if not queue:
                    return
                bench, corner = queue.pop(0)
            run_job(bench, corner, top, lock, done, len(benches) * len(corners))

    threads = [threading.Thread(target=worker) for _ in range(args.jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    cpu_after = os.times()
    after = git_state()
    wall = time.time() - started
    cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system -
                                                                   cpu_before.children_system)

    ordered = sorted(done, key=lambda r: (benches.index(r["bench"]), corners.index(r["corner"])))
    report = {"config": CONFIG, "corners": corners, "benches": benches, "jobs": args.jobs,
              "wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "git_start": before, "git_end": after,
              "results": ordered, "netlists_differing": netlist_versions(ordered)}
    (top / "results.json").write_text(json.dumps(report, indent=1) + "\n")
    problems = write_reports(report, top)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
