"""The trim searches on the simulated circuit: frequency, Q, and frequency again.

Each search takes a coarse look at every eighth code in one ngspice run, then a fine look at the codes
between the two coarse codes that enclose the answer, in a second run.
"""

import os

from . import ngspice, ringdown, stimulus, tankac, trim
from .tank import F0, Q_TARGET

Q_START = 33  # nominal pair tail while the frequency is searched first
COARSE_CODES = list(range(0, 64, 8)) + [63]


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set: run this bench through signoff") from None


def frequency(q_code, name):
    vdd = corner_vdd()
    coarse = tankac.sweep_codes(f"{name}c", "f_trim", COARSE_CODES, 0, q_code, vdd)
    low, high = trim.bracket({code: found["f0"] for code, found in coarse.items()}, F0)
    centre = (coarse[low]["f0"] + coarse[high]["f0"]) / 2
    fine_codes = list(range(max(low - 1, 0), min(high + 1, 63) + 1))
    table = tankac.sweep_codes(f"{name}f", "f_trim", fine_codes, 0, q_code, vdd, tankac.fine_sweep(centre))
    code, error, step = trim.frequency_code({code: found["f0"] for code, found in table.items()}, F0)
    span = coarse[0]["f0"] - coarse[63]["f0"]
    return code, error, step, span, coarse


def quality(f_code, name, target=Q_TARGET):
    vdd = corner_vdd()
    coarse = tankac.sweep_codes(f"{name}c", "q_trim", COARSE_CODES, f_code, 0, vdd)
    stop = trim.climb_stop({code: (found["re_z"], found["q"]) for code, found in coarse.items()}, target)
    if coarse[stop]["q"] >= target:
        fine_codes = list(range(max([code for code in COARSE_CODES if code < stop] or [0]), stop + 1))
    else:
        fine_codes = list(range(stop, min([code for code in COARSE_CODES if code > stop] or [64])))
    table = tankac.sweep_codes(f"{name}f", "q_trim", fine_codes, f_code, 0, vdd)
    code, q = trim.q_code({code: (found["re_z"], found["q"]) for code, found in table.items()}, target)
    return code, q


def tank_codes(log=print):
    """f, then Q, then f again; returns the codes and the frequency figures of the last f search.

    The tank works at a lower Q than a small-signal sweep shows, because the pair compresses at 0.1 V and
    the DAC switches. So the Q found by AC is checked by a ring-down at working amplitude, and the AC target
    is raised by the ratio of the two before the Q search is repeated.
    """
    f_code, error, _, _, coarse = frequency(Q_START, "fsearch1")
    untrimmed = coarse[32]["f0"] / F0 - 1
    q_code, q_ac = quality(f_code, "qsearch1")
    q_ring = ring({"f_code": f_code, "q_code": q_code}, F0 * (1 + error), "ring1")[0]
    # A tank that grows at this code keeps it; the final ring-down then reports the growth.
    if q_ring > 0:
        q_code, q_ac = quality(f_code, "qsearch2", Q_TARGET * q_ac / q_ring)
    f_code, error, step, span, _ = frequency(q_code, "fsearch2")
    log(f"# f search: code {f_code}, Q search: code {q_code} (AC Q {q_ac:.1f} for a working Q of {Q_TARGET:g}, "
        f"first ring-down Q {q_ring:.1f}); span {span / 1e6:.1f} MHz, largest step {step / F0 * 100:.3f} % of f0")
    return {"f_code": f_code, "q_code": q_code, "f0_error_pct": error * 100, "f0_untrimmed_pct": untrimmed * 100,
            "q_ac": q_ac, "f_step_pct": step / F0 * 100, "f_span_mhz": span / 1e6}


BURST = (5e-9, 65e-9)  # input burst at f0 that rings the tank up to about 0.15 V
BURST_AMPLITUDE = 0.16
RING = 130e-9  # recorded after the burst
Q_BAND = (0.14, 0.065)  # Q is fitted where the swing is near its working 0.1 V


def ringdown_deck(codes, name="ring"):
    stop = BURST[1] + RING
    switch = stimulus.SINE_PEAK + stimulus.PERIOD / 2 - stimulus.SWITCH_LEAD
    high, low = "{vdd}", "{vdd-0.4}"
    body = f"""
{stimulus.supply()}
{stimulus.sine(stimulus.SINE_AMPLITUDE, stimulus.SINE_PEAK)}
{stimulus.tone(BURST_AMPLITUDE, F0, start=BURST[0], stop=BURST[1])}
{stimulus.pins('f_trim', codes['f_code'], 6)}{stimulus.pins('q_trim', codes['q_code'], 6)}
{tankac.FRONT}* DAC switching 1010 through its driver, from CML levels with 40 ps edges
vd d_src 0 pulse({high} {low} {switch:.6g} 40p 40p {stimulus.PERIOD - 40e-12:.6g} {2 * stimulus.PERIOD:.6g})
vdb db_src 0 pulse({low} {high} {switch:.6g} 40p 40p {stimulus.PERIOD - 40e-12:.6g} {2 * stimulus.PERIOD:.6g})
rd d_src d 100
rdb db_src db 100
xsw d db dn dnb dp dpb vdd vss swdrv
.control
save v(lp) v(ln)
tran 5p {stop:.6g} 0 5p
linearize v(lp) v(ln)
let vtank = v(lp) - v(ln)
wrdata {name}.txt vtank
.endc
"""
    return ngspice.deck("trim: ring-down with the DAC switching 1010", body)


def ring(codes, f0, name="ring"):
    """Q near the working amplitude, decay over 100 ns, ringing frequency and the first amplitude fitted."""
    ngspice.run(name, ringdown_deck(codes, name))
    t, columns = ngspice.table(f"{name}.txt", ["vtank"])
    keep = t >= BURST[1]
    centres, amplitudes, angles = ringdown.envelope(t[keep], columns["vtank"][keep], f0, stimulus.FS, phases=True)
    start = BURST[1] + 2 * 4 * stimulus.PERIOD
    high = min(Q_BAND[0], float(amplitudes[centres >= start][0]))
    q, decay_db = ringdown.decay(centres, amplitudes, f0, start=start, high=high, low=Q_BAND[1])
    return q, decay_db, ringdown.ring_frequency(centres, angles, f0), high
