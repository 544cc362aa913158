"""The trim searches on the simulated circuit: frequency, Q, and frequency again.

The frequency search takes a coarse look at every eighth code in one ngspice run, then a fine look at the
codes between the two coarse codes that enclose the answer, in a second run. The Q search looks at every
16th of its 128 codes, then at seven codes around the answer interpolated between the two that enclose it;
its second pass reuses the coarse look.
"""

import os

from . import alignment, ngspice, ringdown, stimulus, tankac, trim
from .tank import F0, Q_WORKING

Q_START = 49  # the tt working code's pair tail (1.37 mA) while the frequency is searched first
COARSE_CODES = list(range(0, 64, 8)) + [63]
Q_TOP = 2 ** trim.Q_BITS - 1
Q_COARSE = list(range(0, Q_TOP, 16)) + [Q_TOP]
Q_WINDOW = 3  # fine codes either side of the interpolated answer
# AC Q of the first pass: the working Q of 74 took an AC Q of 101 to 131 over the three corners
AC_START = 110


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


def quality(f_code, name, target=Q_WORKING, coarse=None):
    """Q search: every 16th code, then the codes around the answer interpolated between the two coarse
    codes that enclose it, widened by further runs while the answer lies on the edge of what was swept.
    A coarse table from an earlier pass at the same f code is taken instead of a new coarse run."""
    vdd = corner_vdd()
    if coarse is None:
        coarse = tankac.sweep_codes(f"{name}c", "q_trim", Q_COARSE, f_code, 0, vdd)
    stop = trim.climb_stop({code: (found["re_z"], found["q"]) for code, found in coarse.items()}, target)
    position = Q_COARSE.index(stop)
    if coarse[stop]["q"] >= target:
        low, high = Q_COARSE[max(position - 1, 0)], stop
    else:
        low, high = stop, Q_COARSE[min(position + 1, len(Q_COARSE) - 1)]
    guess = trim.q_guess(*[(code, coarse[code]["re_z"], coarse[code]["q"]) for code in (low, high)], target)
    codes = range(max(guess - Q_WINDOW, 0), min(guess + Q_WINDOW, Q_TOP) + 1)
    table = tankac.sweep_codes(f"{name}f", "q_trim", codes, f_code, 0, vdd)
    for more in range(3):
        code, q = trim.q_code({code: (found["re_z"], found["q"]) for code, found in table.items()}, target)
        if code == min(table) and code > 0:
            codes = range(max(code - 2 * Q_WINDOW, 0), code)
        elif code == max(table) and code < Q_TOP:
            codes = range(code + 1, min(code + 2 * Q_WINDOW, Q_TOP) + 1)
        else:
            break
        table.update(tankac.sweep_codes(f"{name}f{more + 2}", "q_trim", codes, f_code, 0, vdd))
    code, q = trim.q_code({code: (found["re_z"], found["q"]) for code, found in table.items()}, target)
    trim.q_range_check(code, q, target)
    return code, q, q_step(table, code), coarse


def q_step(table, code):
    """The larger relative change of the AC Q from a code to either simulated neighbour."""
    steps = [abs(table[other]["q"] / table[code]["q"] - 1) for other in (code - 1, code + 1) if other in table]
    if not steps:
        raise ValueError(f"no code beside the Q answer {code} was simulated")
    return max(steps)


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
    is raised by the conductance that the ring-down adds (1/Q_ring - 1/Q_ac) before the Q search is
    repeated. The first pass aims at a typical AC target, so that the ring-down lies within a few codes of
    the answer: the added conductance changed by under 0.0002 over three codes at every corner, which moves
    the working Q by under half a code's step.
    """
    f_code, error, _, _, coarse = frequency(Q_START, "fsearch1")
    untrimmed = coarse[32]["f0"] / F0 - 1
    q_code, q_ac, q_step, q_coarse = quality(f_code, "qsearch1", AC_START)
    ringing = q_code
    # this ring-down only needs the working band, so it stops early
    working = {"q_loaded": Q_BANDS["q_loaded"]}
    q_ring = ring({"f_code": f_code, "q_code": q_code}, F0 * (1 + error), "ring1", working, 125e-9)["q_loaded"]
    # A tank that grows at this code keeps it; the final ring-down then reports the growth.
    if q_ring > 0:
        q_code, q_ac, q_step, _ = quality(f_code, "qsearch2", ac_target(q_ac, q_ring), q_coarse)
    f_code, error, step, span, _ = frequency(q_code, "fsearch2")
    log(f"# f search: code {f_code}, Q search: code {q_code} (AC Q {q_ac:.1f}; working Q {q_ring:.1f} at code "
        f"{ringing} for a target of {Q_WORKING:g}); span {span / 1e6:.1f} MHz, largest step {step / F0 * 100:.3f} % of f0")
    return {"f_code": f_code, "q_code": q_code, "f0_error_pct": error * 100, "f0_untrimmed_pct": untrimmed * 100,
            "q_ac": q_ac, "q_step_ac": q_step, "f_step_pct": step / F0 * 100, "f_span_mhz": span / 1e6}


def trimmed(log=print):
    """The tank searches, then the p search: the codes with p_code added, and the p search's figures."""
    codes = tank_codes(log=log)
    found = alignment.search(corner_vdd(), log=log)
    codes["p_code"] = found["code"]
    return codes, found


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
{stimulus.pins('f_trim', codes['f_code'])}{stimulus.pins('q_trim', codes['q_code'])}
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
