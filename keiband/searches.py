"""The trim searches on the simulated circuit: frequency, Q, and frequency again.

Each search takes a coarse look at every eighth code in one ngspice run, then a fine look at the codes
between the two coarse codes that enclose the answer, in a second run.
"""

import os

from . import tankac, trim
from .tank import F0, Q_TARGET

Q_START = 33  # nominal pair tail while the frequency is searched first
COARSE_CODES = list(range(0, 64, 8)) + [63]


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def frequency(q_code, name):
    vdd = corner_vdd()
    coarse = tankac.sweep_codes(f"{name}c", "f_trim", COARSE_CODES, 0, q_code, vdd)
    low, high = trim.bracket({code: found["f0"] for code, found in coarse.items()}, F0)
    centre = (coarse[low]["f0"] + coarse[high]["f0"]) / 2
    fine_codes = [code for code in range(max(low - 1, 0), min(high + 1, 63) + 1)]
    table = tankac.sweep_codes(f"{name}f", "f_trim", fine_codes, 0, q_code, vdd, tankac.fine_sweep(centre))
    code, error, step = trim.frequency_code({code: found["f0"] for code, found in table.items()}, F0)
    span = coarse[0]["f0"] - coarse[63]["f0"]
    return code, error, step, span, coarse


def quality(f_code, name):
    vdd = corner_vdd()
    coarse = tankac.sweep_codes(f"{name}c", "q_trim", COARSE_CODES, f_code, 0, vdd)
    stop = trim.climb_stop({code: (found["re_z"], found["q"]) for code, found in coarse.items()}, Q_TARGET)
    if coarse[stop]["q"] >= Q_TARGET:
        fine_codes = list(range(max([code for code in COARSE_CODES if code < stop] or [0]), stop + 1))
    else:
        fine_codes = list(range(stop, min([code for code in COARSE_CODES if code > stop] or [64])))
    table = tankac.sweep_codes(f"{name}f", "q_trim", fine_codes, f_code, 0, vdd)
    code, q = trim.q_code({code: (found["re_z"], found["q"]) for code, found in table.items()}, Q_TARGET)
    return code, q


def tank_codes(log=print):
    """f, then Q, then f again; returns the codes and the frequency figures of the last f search."""
    f_code, _, _, _, coarse = frequency(Q_START, "fsearch1")
    untrimmed = coarse[32]["f0"] / F0 - 1
    q_code, q_ac = quality(f_code, "qsearch")
    f_code, error, step, span, _ = frequency(q_code, "fsearch2")
    log(f"# f search: code {f_code}, Q search: code {q_code} (AC Q {q_ac:.1f}); span {span / 1e6:.1f} MHz, "
        f"largest step {step / F0 * 100:.3f} % of f0")
    return {"f_code": f_code, "q_code": q_code, "f0_error_pct": error * 100, "f0_untrimmed_pct": untrimmed * 100,
            "q_ac": q_ac, "f_step_pct": step / F0 * 100, "f_span_mhz": span / 1e6}
