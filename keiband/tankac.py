"""AC sweeps of the loaded tank over trim codes, and the resonance figures read from them."""

import math

import numpy as np

from . import ngspice, stimulus

COARSE = (340e6, 530e6, 381)  # start, stop, points: 0.5 MHz steps over every corner's f0
FINE_SPAN, FINE_STEP = 40e6, 100e3


# The analog front on the coil, with the comparator held in reset and the latches as its loads
FRONT = """xfront vdd vss inp inn lp ln lct sinp sinn sump sumn dn dnb dp dpb
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ ibias_l1 ibias_l2 ibias_l3 ibias_l4 keiband_front
xcoil lp ln lct coil
* the comparator, held in reset, and the latches load the front as in the loop
vclks clks 0 0
xsa sump sumn lct lct clks sap san vdd vss strongarm
xl1 sap san q1 q1b vdd vss ibias_l1 vdd vss cmlatch
xl2 q1 q1b q2 q2b vss vdd ibias_l2 vdd vss cmlatch
xl3 q2 q2b q3 q3b vdd vss ibias_l3 vdd vss cmlatch
xl4 q3 q3b q4 q4b vss vdd ibias_l4 vdd vss cmlatch
"""


def front_deck(f_code, q_code, body):
    """The analog front with the coil, the comparator and latches as its loads, clocks stopped, DAC held at d = 1."""
    return f"""
{stimulus.supply()}
vsinp sinp 0 0
vsinn sinn 0 0
vinp inp_src 0 0
rinp inp_src inp 50
vinn inn_src 0 0
rinn inn_src inn 50
{stimulus.pins('f_trim', f_code)}{stimulus.pins('q_trim', q_code)}
{FRONT}* DAC held at d = 1
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vdp dp 0 0
vdpb dpb 0 {{vdd}}
{body}
"""


def fine_sweep(f_centre):
    points = int(FINE_SPAN / FINE_STEP) + 1
    return (f_centre - FINE_SPAN / 2, f_centre + FINE_SPAN / 2, points)


def sweep_codes(name, which, codes, f_code, q_code, vdd, sweep=COARSE):
    """One ngspice run that sweeps AC at each code of one trim word, the other word held."""
    lines = [".control"]
    for code in codes:
        lines.append(stimulus.alter_pins(which, code, vdd).strip())
        lines.append(f"ac lin {sweep[2]} {sweep[0]:.6g} {sweep[1]:.6g}")
        lines.append("let zr = real(v(lp) - v(ln))")
        lines.append("let zi = imag(v(lp) - v(ln))")
        lines.append(f"wrdata {name}_{code}.txt zr zi")
        lines.append("destroy all")
    lines.append(".endc")
    body = "iinject ln lp dc 0 ac 1\n" + "\n".join(lines)
    deck = ngspice.deck(f"{name}: tank impedance over {which} codes", front_deck(f_code, q_code, body))
    ngspice.run(name, deck)
    return {code: resonance(*_read(f"{name}_{code}.txt")) for code in codes}


def _read(path):
    frequency, columns = ngspice.table(path, ["zr", "zi"])
    return frequency, columns["zr"] + 1j * columns["zi"]


def resonance(frequency, impedance):
    """Peak frequency of |Z|, Re Z there, and Q from the half-power points (|Q| past zero net loss)."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise ValueError("the impedance peak lies at the edge of the sweep")
    # parabola through the three points at the peak
    y0, y1, y2 = magnitude[peak - 1:peak + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = frequency[1] - frequency[0]
    f_peak = frequency[peak] + shift * step
    half = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < half)
    above = np.flatnonzero(magnitude[peak:] < half)
    if not len(below) or not len(above):
        raise ValueError("the sweep does not hold both half-power points")
    low, high = below[-1], peak + above[0]
    f_low = np.interp(half, [magnitude[low], magnitude[low + 1]], frequency[low:low + 2])
    f_high = np.interp(half, [magnitude[high], magnitude[high - 1]], [frequency[high], frequency[high - 1]])
    re_z = float(np.interp(f_peak, frequency, impedance.real))
    return {"f0": float(f_peak), "re_z": re_z, "q": float(f_peak / (f_high - f_low)), "z_peak": float(magnitude[peak])}
