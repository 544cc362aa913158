"""Trim bench: f, Q and p searches, f again, then a ring-down at working amplitude with the DAC switching 1010."""

import os
import sys

import numpy as np

from . import alignment, ngspice, ringdown, searches, stimulus
from .tank import F0

BURST = (5e-9, 65e-9)  # input burst at f0 that rings the tank up to about 0.15 V
BURST_AMPLITUDE = 0.1
RING = 130e-9  # recorded after the burst
Q_BAND = (0.13, 0.07)  # Q is fitted where the swing is near its working 0.1 V


def ringdown_deck(codes, vdd):
    stop = BURST[1] + RING
    switch = stimulus.SINE_PEAK + stimulus.PERIOD / 2 - stimulus.SWITCH_LEAD
    high, low = "{vdd}", "{vdd-0.4}"
    body = f"""
{stimulus.supply()}
{stimulus.sine(stimulus.SINE_AMPLITUDE, stimulus.SINE_PEAK)}
{stimulus.tone(BURST_AMPLITUDE, F0, start=BURST[0], stop=BURST[1])}
{stimulus.pins('f_trim', codes['f_code'], 6)}{stimulus.pins('q_trim', codes['q_code'], 6)}
xfront vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 keiband_front
xcoil lp ln lct coil
* comparator in reset and the latches as loads
vclks clks 0 0
xsa sump sumn clks sap san vdd vss strongarm
xl1 sap san q1 q1b vdd vss ibias_l1 vdd vss cmlatch
xl2 q1 q1b q2 q2b vss vdd ibias_l2 vdd vss cmlatch
xl3 q2 q2b q3 q3b vdd vss ibias_l3 vdd vss cmlatch
xl4 q3 q3b q4 q4b vss vdd ibias_l4 vdd vss cmlatch
* DAC switching 1010 through its driver, from CML levels with 40 ps edges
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
wrdata ring.txt vtank
.endc
"""
    return ngspice.deck("trim: ring-down with the DAC switching 1010", body)


def ring(codes, vdd, f0):
    ngspice.run("ring", ringdown_deck(codes, vdd))
    t, columns = ngspice.table("ring.txt", ["vtank"])
    keep = t >= BURST[1]
    centres, amplitudes, angles = ringdown.envelope(t[keep], columns["vtank"][keep], f0, stimulus.FS, phases=True)
    start = BURST[1] + 2 * 4 * stimulus.PERIOD
    high = min(Q_BAND[0], float(amplitudes[centres >= start][0]))
    q, decay_db = ringdown.decay(centres, amplitudes, f0, start=start, high=high, low=Q_BAND[1])
    return q, decay_db, ringdown.ring_frequency(centres, angles, f0), high


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = searches.tank_codes(log=lambda line: print(line, file=sys.stderr))
    p_code, align, delays = alignment.search(vdd, log=lambda line: print(line, file=sys.stderr))
    codes["p_code"] = p_code
    q_loaded, decay_db, f_ring, start_amplitude = ring(codes, vdd, F0 * (1 + codes["f0_error_pct"] / 100))
    ngspice.report({
        "f0_error_pct": codes["f0_error_pct"], "f0_untrimmed_pct": codes["f0_untrimmed_pct"],
        "q_loaded": q_loaded, "decay_db": decay_db, "align_ps": align * 1e12,
        "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": p_code,
        "q_ac": codes["q_ac"], "f_span_mhz": codes["f_span_mhz"], "f_step_pct": codes["f_step_pct"],
        "ring_error_pct": (f_ring / F0 - 1) * 100, "ring_start_v": start_amplitude,
        "p_span_ps": (delays[15] - delays[0]) * 1e12,
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
