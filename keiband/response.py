"""The loop's sampled response to one decision on transistors: the comparator input at the sampling instants
after it, and the DAC switch instant."""

import math

import numpy as np

from . import firdac, ngspice, ringdown, stimulus
from .tank import F0

FLIP = 24  # the decision that is flipped, counted in clock periods
SAMPLES = 12  # sampling instants read after it
FORCE = 0.04  # forced comparator input, differential
UNIT = 0.05  # the comparator unit u of the plan: one decision rings the tank to u
F11, F21 = firdac.solve(w0=3 * math.pi / 2, excess_delay=1)[0][0][1], 0.25


def response_deck(codes, flip, name):
    """The front and its coil, a comparator sampling the sum nodes, and a second chain whose decisions are forced.

    Both chains have their own clock buffer at the same p_trim code, so the DAC switches and the comparator
    samples exactly as in the loop. With flip set, one decision is +1 among -1s.
    """
    t_flip = stimulus.CLOCK_DELAY + flip * stimulus.PERIOD if flip else None
    if t_flip:
        start, stop = t_flip - stimulus.PERIOD / 2, t_flip + stimulus.PERIOD / 2
        wave = f"pwl(0 {-FORCE / 2} {start:.6g} {-FORCE / 2} {start + 50e-12:.6g} {FORCE / 2} {stop:.6g} {FORCE / 2} {stop + 50e-12:.6g} {-FORCE / 2})"
    else:
        wave = f"dc {-FORCE / 2}"
    p_pins = " ".join(f"p_trim{bit}" for bit in range(4))
    end = stimulus.CLOCK_DELAY + (FLIP + SAMPLES + 4) * stimulus.PERIOD
    body = f"""
{stimulus.supply()}
{stimulus.clock()}
{stimulus.sine(stimulus.SINE_AMPLITUDE, stimulus.SINE_PEAK)}
rinp inp 0 50
rinn inn 0 50
{stimulus.pins('f_trim', codes['f_code'])}{stimulus.pins('q_trim', codes['q_code'])}{stimulus.pins('p_trim', codes['p_code'])}
xfront vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 keiband_front
xcoil lp ln lct coil
* comparator on the sum nodes with its first latch, as in the loop
xclk clk {p_pins} clks clkl clklb clkout vdd vss clkbuf
xsa sump sumn fn fn clks sap san vdd vss strongarm
xl1 sap san q1 q1b clkl clklb ibias_l1 vdd vss cmlatch
xd2 ibias_l2 ibias_l2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias_l3 ibias_l3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias_l4 ibias_l4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
{stimulus.digital_loads('clkout')}
* forced decisions through a second comparator, the four latches and the switch driver
vforce fp_src fn {wave}
rforce fp_src fp 50
vforcecm fn 0 {{vdd/2}}
xclkf clk {p_pins} clksf clklf clklbf clkoutf vdd vss clkbuf
xsaf fp fn fn fn clksf fap fan vdd vss strongarm
iibf vdd ibf 80u
xlf1 fap fan f1 f1b clklf clklbf ibf vdd vss cmlatch
xlf2 f1 f1b f2 f2b clklbf clklf ibf vdd vss cmlatch
xlf3 f2 f2b f3 f3b clklf clklbf ibf vdd vss cmlatch
xlf4 f3 f3b f4 f4b clklbf clklf ibf vdd vss cmlatch
xsw f4 f4b dn dnb dp dpb vdd vss swdrv
xout f2 f2b dout vdd vss outbuf
{stimulus.digital_loads('dout')}{stimulus.digital_loads('clkoutf')}
cwdn dn vss 10f
cwdnb dnb vss 10f
cwdp dp vss 10f
cwdpb dpb vss 10f
.control
save v(sump) v(sumn) v(lp) v(ln) v(dn) v(dnb) v(dp) v(dpb)
tran 10p {end:.6g} 0 10p
linearize v(sump) v(sumn) v(lp) v(ln) v(dn) v(dnb) v(dp) v(dpb)
let vsum = v(sump) - v(sumn)
let vtank = v(lp) - v(ln)
let vdn = v(dn) - v(dnb)
let vdp = v(dp) - v(dpb)
wrdata {name}.txt vsum vtank vdn vdp
.endc
"""
    return ngspice.deck(f"response: one forced decision {'flipped' if flip else 'held'}", body)


def sampled(t, wave, instants):
    return np.interp(instants, t, wave)


def first_crossing(t, wave, after):
    """The first time after `after` at which wave passes through zero, interpolated."""
    index = np.flatnonzero((t[1:] > after) & (np.sign(wave[1:]) != np.sign(wave[:-1])))
    if not len(index):
        raise ngspice.SimulationError("the switch drive does not change after the flipped decision")
    k = index[0]
    return t[k] - wave[k] * (t[k + 1] - t[k]) / (wave[k + 1] - wave[k])


def wrapped(offset):
    return (offset + stimulus.PERIOD / 2) % stimulus.PERIOD - stimulus.PERIOD / 2


def figures(t, sum_difference, tank_difference, centre, f0):
    """The response figures from the difference of the two runs, which is twice the response to one decision.

    centre is the sampling instant two periods after the flipped decision, where the pulse should peak.
    """
    sum_response, tank_response = sum_difference / 2, tank_difference / 2
    instants = centre + np.arange(SAMPLES - 2) * stimulus.PERIOD
    h_sum = sampled(t, sum_response, instants)
    h_tank = sampled(t, tank_response, instants)

    # ringing amplitude after the pulse, extrapolated back to its centre
    after = t >= centre + stimulus.PERIOD
    centres, amplitudes = ringdown.envelope(t[after], tank_response[after], f0, stimulus.FS)
    slope, intercept = np.polyfit(centres - centre, np.log(amplitudes), 1)
    ring = math.exp(intercept)

    # phase of the sampled ringing: even samples carry it, odd samples show a timing offset
    m = np.arange(1, len(h_tank))
    basis = np.column_stack([np.cos(1.5 * math.pi * m), np.sin(1.5 * math.pi * m)]) * np.exp(slope * m * stimulus.PERIOD)[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, h_tank[1:], rcond=None)
    phase = math.atan2(-b, a)

    # The comparator's own sampling takes charge from the sum nodes through R_sum, so it reads the tank and
    # the aux path alike scaled by a gain under 1. That gain comes from the even samples after the pulse,
    # where the aux path carries nothing, and the aux path is read before it.
    even = np.arange(2, len(h_tank), 2)
    gain = float(np.sum(h_sum[even] * h_tank[even]) / np.sum(h_tank[even] ** 2))
    aux = h_sum[0] / gain - h_tank[0]
    return {
        "ring_mv": ring * 1e3, "aux_mv": aux * 1e3, "half_ring": h_tank[0] / ring, "sample_gain": gain,
        "aux_weight": aux / (0.5 * ring),
        "ring_phase_ps": phase / (2 * math.pi * f0) * 1e12,
        "f11_eff": F11 * ring / UNIT, "f21_eff": F21 * aux / (0.5 * UNIT),
        "first_sum_mv": h_sum[0] * 1e3, "second_sum_mv": h_sum[2] * 1e3,
    }


def read_runs():
    """Time and the held and flipped runs' columns, as the two decks wrote them on one time grid."""
    runs = {name: ngspice.table(f"{name}.txt", ["vsum", "vtank", "vdn", "vdp"]) for name in ("held", "flipped")}
    t = runs["held"][0]
    if len(t) != len(runs["flipped"][0]) or np.any(t != runs["flipped"][0]):
        raise ngspice.SimulationError("the two runs were not written on the same time grid")
    return t, runs["held"][1], runs["flipped"][1]


def measure(codes, found, f0_error):
    """Response figures at the working codes, with the p search's figures in found."""
    for flip, name in ((0, "held"), (FLIP, "flipped")):
        ngspice.run(name, response_deck(codes, flip, name))
    t, held, flipped = read_runs()
    difference = {key: flipped[key] - held[key] for key in ("vsum", "vtank")}
    centre = stimulus.CLOCK_DELAY + (FLIP + 2) * stimulus.PERIOD + found["sample_delay"]
    result = figures(t, difference["vsum"], difference["vtank"], centre, F0 * (1 + f0_error))

    # the switches against the DAC current's zero, half a period before the pulse centre
    t_flip = stimulus.CLOCK_DELAY + FLIP * stimulus.PERIOD
    zero = stimulus.SINE_PEAK + found["centre"] - stimulus.PERIOD / 2
    switch_n = first_crossing(t, flipped["vdn"], t_flip + stimulus.PERIOD / 2)
    switch_p = first_crossing(t, flipped["vdp"], t_flip + stimulus.PERIOD / 2)
    result.update({
        "switch_zero_ps": wrapped((switch_n + switch_p) / 2 - zero) * 1e12,
        "switch_skew_ps": (switch_p - switch_n) * 1e12,
        "switch_after_flip_ps": ((switch_n + switch_p) / 2 - t_flip) * 1e12,
        "align_ps": found["offset"] * 1e12, "f_code": codes["f_code"], "q_code": codes["q_code"],
        "p_code": codes["p_code"]})
    return result
