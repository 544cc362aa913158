"""Bench sources shared by the command benches: supply, clock, DAC sine, input tone and trim pins.

Every signal reaches the circuit through a real source impedance with real edges.
"""

import math

from .tank import Q_WORKING, full_scale_current
from .trim import Q_BITS

FS = 576e6
PERIOD = 1 / FS
EDGE = 50e-12
R_SOURCE = 50
CLOCK_DELAY = 2 * PERIOD  # first rising clock edge; the circuit has settled its supply by then


def supply(ramp=None):
    """vdd from {vdd}, optionally ramped up from zero."""
    wave = f"pwl(0 0 {ramp:.4g} {{vdd}})" if ramp else "dc {vdd}"
    return f"vsupply vdd 0 {wave}\nvground vss 0 0\n"


def clock(name="clk", delay=CLOCK_DELAY):
    """CMOS clock at fs: rising edges at delay + n T (mid-edge), 50 Ohm source."""
    high = PERIOD / 2 - EDGE
    # the period to 12 digits: at 6 the clock ran 369 Hz fast, enough to move a tone off its frequency
    # in a long record
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay - EDGE / 2:.12g} {EDGE:.3g} {EDGE:.3g} {high:.12g} {PERIOD:.12g})\n"
            f"r{name} {name}_src {name} {R_SOURCE}\n")


def sine(amplitude, peak):
    """DAC sine at fs about vdd/2, amplitude per side: v(sinp) - v(sinn) peaks at t = peak + n T."""
    phase = 90 - 360 * (peak / PERIOD)
    lines = []
    for pin, sign in (("sinp", 1), ("sinn", -1)):
        lines.append(f"v{pin} {pin}_src 0 sin({{vdd/2}} {sign * amplitude:.6g} {FS:.6g} 0 0 {phase:.6g})")
        lines.append(f"r{pin} {pin}_src {pin} {R_SOURCE}")
    return "\n".join(lines) + "\n"


def tone(amplitude_diff, frequency, start=0.0, stop=None, common=None):
    """Differential input tone of the given peak differential amplitude, through 50 Ohm each side.

    With stop, the tone is a burst from start to stop (for a ring-down kick), built as a PWL.
    """
    half = amplitude_diff / 2
    lines = []
    for pin, sign in (("inp", 1), ("inn", -1)):
        if stop is None:
            wave = f"sin(0 {sign * half:.6g} {frequency:.12g} {start:.6g} 0 0)"
        else:
            step = 1 / (frequency * 32)
            points = [(0.0, 0.0)]
            t = start
            while t <= stop:
                points.append((t, sign * half * math.sin(2 * math.pi * frequency * (t - start))))
                t += step
            points.append((t + step, 0.0))
            wave = "pwl(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in points) + ")"
        lines.append(f"v{pin} {pin}_src 0 {wave}")
        lines.append(f"r{pin} {pin}_src {pin} {R_SOURCE}")
    return "\n".join(lines) + "\n"


# widths of the trim words, as in the README's pin table
BITS = {"f_trim": 6, "q_trim": Q_BITS, "p_trim": 4}


def pins(prefix, code):
    """CMOS trim pins held at a code, bit 0 the LSB, from sources that can be altered by name."""
    return "".join(f"v{prefix}{bit} {prefix}{bit} 0 dc {'{vdd}' if code >> bit & 1 else 0}\n"
                   for bit in range(BITS[prefix]))


def alter_pins(prefix, code, vdd):
    return "".join(f"alter v{prefix}{bit} dc = {vdd if code >> bit & 1 else 0}\n" for bit in range(BITS[prefix]))


def digital_loads(net):
    """About 20 fF of kit gates, as a deserializer flip-flop's input presents."""
    return (f"xload_{net}_n vss {net} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"xload_{net}_p vdd {net} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58\n")


# The DAC sine: amplitude on each side, and where its peak sits against the clock edges at CLOCK_DELAY + n T.
# This phase is an interface requirement of the IP (README, pin table). It puts the sampling instant on the
# DAC pulse's centre inside the p_trim range at every corner. A later sine moves the DAC switches closer to
# the current's zero, but p_trim has to follow it: 130 ps later ran p_trim off its range (doc/timing.rst).
SINE_AMPLITUDE = 0.3
SINE_PEAK = CLOCK_DELAY + 50e-12
SWITCH_LEAD = 50e-12  # the switch driver's delay, taken off when a bench drives it directly

# -6 dBFS input, held at every corner: half of the full-scale current at the working Q over gm_in's Gm, with
# f0_weight 0.654 and I1 277 uA from the dacpulse bench (drawn core) and Gm 1.501 mS from the gmin bench, at tt.
TONE_AMPLITUDE = 0.5 * full_scale_current(0.654, 277e-6, Q_WORKING) / 1.501e-3
