"""The trim searches on the simulated circuit: frequency, Q, and frequency again.

Each search takes a coarse look at every eighth code in one ngspice run, then a fine look at the codes
between the two coarse codes that enclose the answer, in a second run.
"""

import os

from . import ngspice, ringdown, stimulus, tankac, trim
from .tank import F0, Q_WORKING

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


def quality(f_code, name, target=Q_WORKING):
    vdd = corner_vdd()
    coarse = tankac.sweep_codes(f"{name}c", "q_trim", COARSE_CODES, f_code, 0, vdd)
    stop = trim.climb_stop({code: (found["re_z"], found["q"]) for code, found in coarse.items()}, target)
    if coarse[stop]["q"] >= target:
        fine_codes = list(range(max([code for code in COARSE_CODES if code < stop] or [0]), stop + 1))
    else:
        fine_codes = list(range(stop, min([code for code in COARSE_CODES if code > stop] or [64])))
    table = tankac.sweep_codes(f"{name}f", "q_trim", fine_codes, f_code, 0, vdd)
    code, q = trim.q_code({code: (found["re_z"], found["q"]) for code, found in table.items()}, target)
    steps = [abs(table[other]["q"] / q - 1) for other in (code - 1, code + 1) if other in table]
    if not steps:
        raise ValueError(f"no code beside the Q answer {code} was simulated")
    return code, q, max(steps)


def ac_target(q_ac, q_ring, working=Q_WORKING):
    """The AC Q that gives the working Q, when the ring-down adds 1/q_ring - 1/q_ac of loss at every code."""
    added = 1 / q_ring - 1 / q_ac
    if added <= 0 or added >= 1 / working:
        raise ValueError(f"a ring-down Q of {q_ring:.1f} against an AC Q of {q_ac:.1f} leaves no AC target for Q {working:g}")
    return 1 / (1 / working - added)


def tank_codes(log=print):
    """f, then Q, then f again; returns the codes and the frequency figures of the last f search.

    The tank works at a lower Q than a small-signal sweep shows, because the pair compresses at 0.1 V and
    the DAC switches. So the Q found by AC is checked by a ring-down at working amplitude, and the AC target
    is raised by the conductance that the ring-down adds (1/Q_ring - 1/Q_ac, about constant over the codes)
    before the Q search is repeated.
    """
    f_code, error, _, _, coarse = frequency(Q_START, "fsearch1")
    untrimmed = coarse[32]["f0"] / F0 - 1
    q_code, q_ac, q_step = quality(f_code, "qsearch1")
    # this first ring-down only needs the working band, so it stops early
    working = {"q_loaded": Q_BANDS["q_loaded"]}
    q_ring = ring({"f_code": f_code, "q_code": q_code}, F0 * (1 + error), "ring1", working, 125e-9)["q_loaded"]
    # A tank that grows at this code keeps it; the final ring-down then reports the growth.
    if q_ring > 0:
        q_code, q_ac, q_step = quality(f_code, "qsearch2", ac_target(q_ac, q_ring))
    f_code, error, step, span, _ = frequency(q_code, "fsearch2")
    log(f"# f search: code {f_code}, Q search: code {q_code} (AC Q {q_ac:.1f} for a working Q of {Q_WORKING:g}, "
        f"first ring-down Q {q_ring:.1f}); span {span / 1e6:.1f} MHz, largest step {step / F0 * 100:.3f} % of f0")
    return {"f_code": f_code, "q_code": q_code, "f0_error_pct": error * 100, "f0_untrimmed_pct": untrimmed * 100,
            "q_ac": q_ac, "q_step_ac": q_step, "f_step_pct": step / F0 * 100, "f_span_mhz": span / 1e6}


BURST = (5e-9, 65e-9)  # input burst at f0 that rings the tank up to 0.21 to 0.25 V (trim bench, three corners)
BURST_AMPLITUDE = 0.3
RING = 200e-9  # recorded after the burst
# Q is fitted near the working 0.1 V swing, from full scale down, and at the small swing of an idle loop
FULL_SCALE = 0.135
Q_BANDS = {"q_loaded": (0.14, 0.065), "q_fullscale": (FULL_SCALE, 0.085), "q_small": (0.045, 0.02)}


def ringdown_deck(codes, name="ring", ring=RING):
    stop = BURST[1] + ring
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
tran 10p {stop:.6g} 0 10p
linearize v(lp) v(ln)
let vtank = v(lp) - v(ln)
wrdata {name}.txt vtank
.endc
"""
    return ngspice.deck("trim: ring-down with the DAC switching 1010", body)


def ring(codes, f0, name="ring", bands=Q_BANDS, length=RING):
    """Q in each amplitude band, decay over 100 ns, ringing frequency and the first amplitude fitted.

    A growing tank has no bands to fit: it reports the growth's negative Q in every band.
    """
    ngspice.run(name, ringdown_deck(codes, name, length))
    t, columns = ngspice.table(f"{name}.txt", ["vtank"])
    keep = t >= BURST[1]
    centres, amplitudes, angles = ringdown.envelope(t[keep], columns["vtank"][keep], f0, stimulus.FS, phases=True)
    start = BURST[1] + 4 * stimulus.PERIOD
    first = float(amplitudes[centres >= start][0])
    if first < FULL_SCALE:
        raise ValueError(f"the ring-down starts at {first:.3f} V, under the {FULL_SCALE} V full-scale swing")
    figures = {"ring_start_v": first, "f_ring": ringdown.ring_frequency(centres, angles, f0)}
    for band, (high, low) in bands.items():
        # the full-scale fit runs from wherever the ring-down starts, at or above full scale
        high = first if band == "q_fullscale" else high
        figures[band], figures["decay_db"] = ringdown.decay(centres, amplitudes, f0, start=start, high=high, low=low)
    return figures
