"""The real-number model's parameters, each from a block simulation at the corner that signoff hands over."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import alignment, dither, model, ngspice, response, searches, stimulus, tankac
from .tank import F0

WORKING_SWING = 0.10
READ_PERIODS = (116, 117, 118, 119)  # the dacpulse deck's four read periods, +1 on the even ones


def band_swing2(high, low):
    """Mean of the squared envelope over a decay from high to low, exponential in time."""
    return (high ** 2 - low ** 2) / (2 * math.log(high / low))


def tank_conductance(ring):
    """Net conductance of the tank at zero swing and its rise with the squared swing, from the ring-down's
    three bands, as 1/Q = w0 L (g0 + k A^2) fitted through them."""
    bands = dict(searches.Q_BANDS)
    bands["q_fullscale"] = (ring["ring_start_v"], bands["q_fullscale"][1])
    swing2 = np.array([band_swing2(*bands[name]) for name in ("q_small", "q_loaded", "q_fullscale")])
    inverse_q = np.array([1 / ring[name] for name in ("q_small", "q_loaded", "q_fullscale")])
    if np.any(inverse_q <= 0):
        raise ValueError("a ring-down band grows, so the tank has no loss to fit")
    slope, intercept = np.polyfit(swing2, inverse_q, 1)
    if intercept <= 0:
        raise ValueError("the fitted small-signal loss is not positive")
    return 1 / intercept, 1 / (intercept + slope * WORKING_SWING ** 2)


def pulse_tables(times, current, points=model.PULSE_POINTS):
    """Current of a +1 and of a -1 decision against time from the read periods' centres, both positive."""
    phase = (np.arange(points) + 0.5) / points - 0.5
    plus, minus = [], []
    for n in READ_PERIODS:
        samples = np.interp((n + phase) * stimulus.PERIOD, times, current)
        if n % 2 == 0:
            plus.append(-samples)
        else:
            minus.append(samples)
    plus, minus = np.mean(plus, axis=0), np.mean(minus, axis=0)
    if plus.mean() <= 0 or minus.mean() <= 0:
        raise ValueError("the DAC pulses do not have the polarity of the dacpulse deck")
    return plus, minus


def tank_capacitance(f0, q, inductance, resistance):
    """The tank's C as the model takes it: with the coil's L and series R it rings at f0 and decays at Q."""
    w0 = 2 * math.pi * f0
    alpha, loss = w0 / (2 * q), resistance / inductance
    return 1 / (inductance * (w0 ** 2 + alpha ** 2 - (2 * alpha - loss) * loss))


def ringing(table, f0, q, inductance, resistance):
    """Amplitude of the ringing that one pulse of the table leaves in the model's tank, from the pulse's charge
    at f0; the coil's series R adds a part in quadrature, |j w0 + R/L| / w0."""
    w0 = 2 * math.pi * f0
    tau = ((np.arange(len(table)) + 0.5) / len(table) - 0.5) * stimulus.PERIOD
    charge = np.sum(np.asarray(table) * np.exp(1j * w0 * tau)) * stimulus.PERIOD / len(table)
    capacitance = tank_capacitance(f0, q, inductance, resistance)
    return abs(charge) * abs(1j * w0 + resistance / inductance) / (w0 * capacitance)


def coil(f0):
    """Series inductance and resistance of the coil between lp and ln at f0, by AC of the coil alone, its
    centre tap held as tankcm holds it."""
    body = f"""xcoil lp ln lct coil
vtap lct 0 0
iinject ln lp dc 0 ac 1
.control
ac lin 1 {f0:.6g} {f0:.6g}
let coil_r = real(v(lp) - v(ln))
let coil_x = imag(v(lp) - v(ln))
print coil_r coil_x
.endc
"""
    values = ngspice.run("coil", ngspice.deck("the coil at f0", body, includes=("spice/coil.spice",)))
    for name in ("coil_r", "coil_x"):
        if name not in values or not values[name] > 0:
            raise ngspice.SimulationError(f"the coil deck printed no positive {name}")
    return values["coil_x"] / (2 * math.pi * f0), values["coil_r"]


def decaying_ringing(t, wave, f_guess, q_guess=80.0):
    """Frequency, Q, amplitude at t[0] and phase of a decaying cosine fitted to wave by least squares."""
    t, wave = np.asarray(t, float), np.asarray(wave, float)
    if t.shape != wave.shape or len(t) < 16 or not np.all(np.isfinite(wave)):
        raise ValueError("a ringing fit needs matching times and values, 16 or more")
    x = t - t[0]
    decay = math.pi * f_guess / q_guess
    basis = np.column_stack([np.cos(2 * math.pi * f_guess * x), np.sin(2 * math.pi * f_guess * x)])
    basis *= np.exp(-decay * x)[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    scale = math.hypot(a, b)
    if not scale > 0:
        raise ValueError("the wave holds no ringing")

    # in units of the first guess, so that the fit's tolerances do not depend on the wave's size
    def error(p):
        return p[0] * np.exp(-p[1] * decay * x) * np.cos(2 * math.pi * p[2] * f_guess * x + p[3]) - wave / scale
    found = least_squares(error, [1.0, 1.0, 1.0, math.atan2(-b, a)], x_scale=[1.0, 1.0, 1e-3, 1.0])
    amplitude, rate, frequency, phase = found.x * [scale, decay, f_guess, 1.0]
    if not found.success or rate <= 0 or np.std(found.fun) > 0.1 * found.x[0]:
        raise ValueError("the wave is not a decaying cosine")
    return frequency, math.pi * frequency / rate, amplitude, phase


def clocked_ringing(found, f_guess):
    """Frequency and Q at which the tank rings after one decision in the response decks, whose comparator is
    clocked as in the loop; its input load lowers the frequency against the ring-down, which holds it in reset."""
    t, held, flipped = response.read_runs()
    after = t >= stimulus.CLOCK_DELAY + (response.FLIP + 3) * stimulus.PERIOD + found["sample_delay"]
    frequency, q, _, _ = decaying_ringing(t[after], (flipped["vtank"] - held["vtank"])[after] / 2, f_guess)
    return frequency, q


def pulse_lead():
    text = (ngspice.ROOT / "benches/dacpulse.sp").read_text()
    lead = re.search(r"(?m)^\.param .*\blead=(\S+)", text)
    if not lead:
        raise ngspice.SimulationError("benches/dacpulse.sp sets no lead of its sine")
    return alignment.spice_number(lead[1])


def input_transconductor(codes, f0):
    """Gm of the input in place, and the cubic term of i = Gm v (1 - c3 v^2).

    Gm is the tank voltage at f0 for a differential input through the bench's 50 Ohm sources, over the
    tank's impedance there, both by AC at the working codes. It counts the bias that gm_in gets from the
    bias block, which the gmin deck replaces with an ideal 20 uA (at ss_1v71_m40 the two differ by 14 %).
    c3 comes from the gmin deck's two compression points, as a share of its own Gm.
    """
    impedance = f"""iinject ln lp dc 0 ac 1
.control
ac lin 1 {f0:.6g} {f0:.6g}
let tank_z = mag(v(lp) - v(ln))
print tank_z
.endc
"""
    values = ngspice.run("gmz", ngspice.deck("tank impedance at f0", tankac.front_deck(codes["f_code"], codes["q_code"], impedance)))
    drive = f""".control
ac lin 1 {f0:.6g} {f0:.6g}
let tank_v = mag(v(lp) - v(ln))
print tank_v
.endc
"""
    text = tankac.front_deck(codes["f_code"], codes["q_code"], drive)
    for pin, phase in (("inp", ""), ("inn", " 180")):
        source = f"v{pin} {pin}_src 0 0"
        if source not in text:
            raise ngspice.SimulationError(f"the front deck has no source {source}")
        text = text.replace(source, f"v{pin} {pin}_src 0 dc 0 ac 0.5{phase}")
    values.update(ngspice.run("gmv", ngspice.deck("tank voltage for a 1 V differential input", text)))
    for name in ("tank_z", "tank_v"):
        if name not in values or not values[name] > 0:
            raise ngspice.SimulationError(f"the input's AC decks printed no {name}")

    block = ngspice.run("gmin", ngspice.deck("gm_in", ngspice.bench_body("benches/gmin.sp"), includes=()))
    log = (ngspice.environment()[0] / "gmin.log").read_text()
    levels = [float(x) for x in re.findall(r"(?m)^vin_mv\s*=\s*(\S+)", log)]
    for name in ("gm_ms", "comp_db_m6", "comp_db_0"):
        if name not in block:
            raise ngspice.SimulationError(f"the gmin deck printed no {name}")
    if len(levels) != 2:
        raise ngspice.SimulationError("the gmin deck printed no two input levels")
    amplitude = np.array(levels) * 1e-3
    loss = 1 - 10 ** (np.array([block["comp_db_m6"], block["comp_db_0"]]) / 20)
    # least squares through the origin of loss = 3/4 c3 A^2
    c3 = float(np.sum(loss * 0.75 * amplitude ** 2) / np.sum((0.75 * amplitude ** 2) ** 2))
    return values["tank_v"] / values["tank_z"], c3, block["gm_ms"] * 1e-3


# The dither generator's taps, as spice/keiband.spice wires them
DITHER_TAPS = (1, 3, 7)
DITHER_RELEASE = 20e-9  # the bench's power-up pulse ends here
DITHER_SKIP = 64  # the low-pass settles from power-up over about 8 time constants first
DITHER_CYCLES = 64
DITHER_STEP = 24  # dout rises after this many of the fitted sampling instants
DITHER_GAIN_SPAN = 0.1  # V between the dither pins either way, for the comparator's gain from them


def comparator_trip(vx, name):
    """The StrongARM's trip point (V at the sum nodes) with its dither pins held vx apart, from the offset deck."""
    body = ngspice.bench_body("benches/offset.sp", replace={
        "rdit": (f"vdxp dxp cm {vx / 2:.6g}\nvdxn cm dxn {vx / 2:.6g}\n"
                 "rdxp dxp ditp 2.7k\nrdxn dxn ditn 2.7k"),
        "xsa": "xsa sump sumn ditp ditn clks outp outn vdd 0 strongarm"})
    if "vdxp" not in body or "xsa sump sumn ditp ditn" not in body:
        raise ngspice.SimulationError("the offset deck has no dither tie to replace, so the dither gain cannot be read")
    values = ngspice.run(name, ngspice.deck(f"StrongARM trip point, dither pins {vx:.3g} V apart", body, includes=()))
    if "offset_mv" not in values:
        raise ngspice.SimulationError(f"the {name} deck printed no offset_mv")
    return values["offset_mv"] * 1e-3


def dither_network(sample_delay):
    """The generator's output v(ditp, ditn) at the sampling instants after its preset, with dout low and then
    stepped high: the voltage of each tap, of the decisions' low-pass for y = 1, the low-pass's time
    constant and the network's own offset, fitted by least squares on the LFSR's sequence."""
    stop = stimulus.CLOCK_DELAY + DITHER_RELEASE + (DITHER_SKIP + DITHER_CYCLES + 2) * stimulus.PERIOD
    first = math.ceil((DITHER_RELEASE - stimulus.CLOCK_DELAY) / stimulus.PERIOD) + 1 + DITHER_SKIP
    step_at = stimulus.CLOCK_DELAY + (first + DITHER_STEP) * stimulus.PERIOD + stimulus.PERIOD / 2
    body = f"""
{stimulus.supply(10e-9)}
{stimulus.clock()}
vpu pu_src 0 pwl(0 {{vdd}} {DITHER_RELEASE:.6g} {{vdd}} {DITHER_RELEASE + 50e-12:.6g} 0)
rpu pu_src pu {stimulus.R_SOURCE}
vdout dout_src 0 pwl(0 0 {step_at:.6g} 0 {step_at + stimulus.EDGE:.6g} {{vdd}})
rdout dout_src dout {stimulus.R_SOURCE}
xgen clk pu dout ditp ditn vdd vss dithergen
cwditp ditp vss 10f
cwditn ditn vss 10f
.control
save v(ditp) v(ditn)
tran 10p {stop:.6g}
let vdit = v(ditp) - v(ditn)
wrdata dither.txt vdit
.endc
"""
    ngspice.run("dither", ngspice.deck("dither generator: sequence and low-pass", body))
    t, columns = ngspice.table("dither.txt", ["vdit"])
    instants = stimulus.CLOCK_DELAY + (first + np.arange(DITHER_CYCLES)) * stimulus.PERIOD + sample_delay
    if instants[-1] > t[-1]:
        raise ngspice.SimulationError("the dither deck ends before its last sampling instant")
    return fit_dither(instants, np.interp(instants, t, columns["vdit"]), step_at, skip=DITHER_SKIP)


def fit_dither(instants, samples, step_at, taps=DITHER_TAPS, skip=0):
    """Least squares of samples = c0 + sum c_k b_k[n] - c_lp y[n] over the register's alignment (about skip
    shifts after the preset) and the low-pass's time constant, with y = -1 before dout steps up at step_at
    and 1 - 2 exp(-(t - step_at)/tau) after. Returns the tap voltages, c_lp, tau, c0 and the residual
    against the dither's peak."""
    samples = np.asarray(samples, float)
    best = None
    sequence = dither.stages(len(samples) + skip + 4)
    for shift in range(max(skip - 2, 0), skip + 4):
        bits = sequence[shift:shift + len(samples), [k - 1 for k in taps]].astype(float)
        for tau in np.arange(2e-9, 60e-9, 0.1e-9):
            elapsed = np.maximum(np.asarray(instants) - step_at, 0.0)
            y = np.where(np.asarray(instants) > step_at, 1 - 2 * np.exp(-elapsed / tau), -1.0)
            basis = np.column_stack([np.ones(len(samples)), bits, -y])
            coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
            residual = float(np.sqrt(np.mean((basis @ coefficients - samples) ** 2)))
            if best is None or residual < best[0]:
                best = (residual, coefficients, tau, shift)
    residual, coefficients, tau, shift = best
    peak = float(np.sum(np.abs(coefficients[1:1 + len(taps)])))
    if not peak > 0:
        raise ValueError("the dither network shows no tap")
    if residual > 0.05 * peak:
        raise ValueError(f"the dither network's output does not follow the LFSR's taps {taps}: residual "
                         f"{residual * 1e3:.2f} mV against a peak of {peak * 1e3:.1f} mV")
    return dict(taps=coefficients[1:1 + len(taps)], lowpass=coefficients[-1], tau=tau, offset=coefficients[0],
                residual=residual / peak, shift=shift)


def comparator_dither(sample_delay):
    """Offset and dither at the comparator: the trip point with the dither pins tied, and its gain from the
    dither pins."""
    network = dither_network(sample_delay)
    # The offset deck bisects within 30 mV of zero, which the network's whole range (about 0.35 V, 70 mV at
    # the input) would leave, so the gain is read at 0.1 V; it falls by under 3 % out to 0.37 V.
    span = DITHER_GAIN_SPAN
    offset = comparator_trip(0.0, "offset")
    gain = (comparator_trip(-span, "trip_low") - comparator_trip(span, "trip_high")) / (2 * span)
    if not gain > 0:
        raise ngspice.SimulationError("the dither pins do not move the comparator's trip point the way the sum nodes do")
    return offset, gain, network


def noise(codes, f0):
    """Noise estimates from .noise of the front at the working codes, with the DAC held and the clocks stopped.

    The tank's noise is the current density (A/rtHz) at the injection source across the tank near f0. The
    comparator's is the noise at the sum nodes from 1 to 20 GHz, far above the tank, which R_sum and the
    sum network add and the comparator samples (V rms); the StrongARM's own devices are left out, because
    .noise cannot see a clocked comparator.
    """
    body = f"""iinject ln lp dc 0 ac 1
.control
noise v(lp,ln) iinject lin 3 {f0 - 1e6:.6g} {f0 + 1e6:.6g}
setplot noise1
let tank_noise = inoise_spectrum[1]
print tank_noise
noise v(sump,sumn) iinject dec 20 1e9 20e9
setplot noise4
let comparator_noise = onoise_total
print comparator_noise
.endc
"""
    deck = ngspice.deck("front noise", tankac.front_deck(codes["f_code"], codes["q_code"], body))
    values = ngspice.run("noise", deck)
    for name in ("tank_noise", "comparator_noise"):
        if name not in values or not values[name] > 0:
            raise ngspice.SimulationError(f"the noise deck printed no {name}")
    return values["tank_noise"], values["comparator_noise"]


def fit(codes, found):
    """The model's parameters, its two pulse tables and the figures that they came from, at the codes and with
    the p search's figures (found) of searches.trimmed, whose dacpulse run wrote dacpulse_wave.txt."""
    f0_error = codes["f0_error_pct"] / 100
    ring = searches.ring(codes, F0 * (1 + f0_error))
    q_small, q_work = tank_conductance(ring)
    # The tank takes the differential current, in which a +1 and a -1 each carry half of the P and half of
    # the N source. R_sum returns the aux current to the tank, so main and aux add.
    times, currents = ngspice.table("dacpulse_wave.txt", ["tp", "tn", "sump", "sumn"])
    main = pulse_tables(times, (currents["tp"] - currents["tn"]) / 2)
    aux = pulse_tables(times, (currents["sump"] - currents["sumn"]) / 2)
    plus, minus = main[0] + aux[0], main[1] + aux[1]
    measured = response.measure(codes, found, f0_error)
    f_clocked, q_clocked = clocked_ringing(found, ring["f_ring"])
    l_coil, r_coil = coil(F0)
    gm, c3, gm_block = input_transconductor(codes, ring["f_ring"])
    sample_delay = found["sample_delay"]
    offset, dither_gain, network = comparator_dither(sample_delay)
    tank_noise, comparator_noise = noise(codes, F0 * (1 + f0_error))

    # timing after each clock edge: the sine peaks SINE_PEAK - CLOCK_DELAY after it, and the dacpulse deck's
    # period centres lie `lead` after its own sine's peaks
    pulse_centre = stimulus.SINE_PEAK - stimulus.CLOCK_DELAY + pulse_lead()
    latch_delay = measured["switch_after_flip_ps"] * 1e-12 - sample_delay
    model_ring = sum(ringing(table, f_clocked, q_small, l_coil, r_coil) for table in (plus, minus)) / 2
    parameters = {
        "f0": f_clocked, "l_tank": l_coil, "r_coil": r_coil, "q_small": q_small, "q_work": q_work,
        "a_work": WORKING_SWING,
        "tank_noise": tank_noise, "gm": gm, "gm_c3": c3, "aux_ohm": 0.0, "pulse_centre": pulse_centre,
        "sample_delay": sample_delay, "latch_delay": latch_delay,
        "offset": offset + dither_gain * network["offset"],
        "comparator_noise": comparator_noise, "seed": 1,
    }
    # the dither and the decisions' low-pass as the comparator sees them
    amplitude = dither_gain * float(np.sum(np.abs(network["taps"])))
    parameters["dither_amplitude"] = amplitude
    for k, (tap, volts) in enumerate(zip(DITHER_TAPS, network["taps"])):
        parameters[f"dither_tap{k}"] = tap
        parameters[f"dither_weight{k}"] = dither_gain * float(volts) / amplitude
    parameters["feedback_gain"] = dither_gain * float(network["lowpass"])
    parameters["feedback_coefficient"] = 1 - math.exp(-stimulus.PERIOD / network["tau"])
    # dout, which the low-pass filters, comes from the second latch, about a period after its decision
    parameters["feedback_delay"] = 1
    figures = {
        "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": codes["p_code"],
        "f0_error_pct": (ring["f_ring"] / F0 - 1) * 100, "f0_clocked_error_pct": (f_clocked / F0 - 1) * 100,
        "q_clocked": q_clocked, "l_coil_nh": l_coil * 1e9, "r_coil_ohm": r_coil, "q_loaded": ring["q_loaded"],
        "q_small_ring": ring["q_small"],
        "q_fullscale": ring["q_fullscale"], "q_small_fit": q_small, "q_work_fit": q_work,
        "gm_ms": gm * 1e3, "gm_block_ms": gm_block * 1e3, "gm_c3": c3, "aux_mv": measured["aux_mv"], "aux_weight": measured["aux_weight"],
        "ring_mv": measured["ring_mv"], "model_ring_mv": model_ring * 1e3, "switch_zero_ps": measured["switch_zero_ps"],
        "ring_phase_ps": measured["ring_phase_ps"],
        "align_ps": found["offset"] * 1e12, "latch_delay_ps": latch_delay * 1e12,
        "i_plus_ua": float(np.mean(plus)) * 1e6, "i_minus_ua": float(np.mean(minus)) * 1e6,
        "offset_mv": offset * 1e3, "dither_gain": dither_gain, "dither_mv": amplitude * 1e3,
        "dither_rms_mv": dither_gain * float(np.sqrt(np.sum(np.square(network["taps"])))) * 1e3,
        "lowpass_mv": parameters["feedback_gain"] * 1e3, "lowpass_ns": network["tau"] * 1e9,
        "dither_offset_mv": dither_gain * network["offset"] * 1e3, "dither_residual": network["residual"],
        "tank_noise_estimate_pa": tank_noise * 1e12,
        "comparator_noise_estimate_mv": comparator_noise * 1e3,
    }
    return parameters, plus, minus, figures


def ring_phase(samples, period=stimulus.PERIOD, f0=F0):
    """Phase of the sampled ringing after one decision, as a time, fitted as the response bench fits it:
    samples 1 to 9 after the pulse on cos and sin of 1.5 pi m, decaying as the even samples do."""
    samples = np.asarray(samples, float)
    if len(samples) < 8 or samples[2] == 0 or samples[6] == 0:
        raise ValueError("too few or empty samples of the ringing")
    slope = math.log(abs(samples[6] / samples[2])) / (4 * period)
    m = np.arange(1, len(samples))
    basis = np.column_stack([np.cos(1.5 * math.pi * m), np.sin(1.5 * math.pi * m)]) * np.exp(slope * m * period)[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, samples[1:], rcond=None)
    return math.atan2(-b, a) / (2 * math.pi * f0)


def calibrate(binary, folder, parameters, plus, minus, figures):
    """Set the aux path to the measured aux weight against the model's own ringing for one decision, and
    add the phase of the model's sampled ringing to the figures, beside the response bench's.

    The model rings more for one decision than the response bench measures on transistors (doc/model.rst),
    so the aux voltage is set against the model's ringing, not taken in mV.
    """
    parameters = dict(parameters)
    phase = (np.arange(model.PULSE_POINTS) + 0.5) / model.PULSE_POINTS - 0.5
    at_sample = (parameters["sample_delay"] - parameters["pulse_centre"]) / stimulus.PERIOD
    at_sample = (at_sample + 0.5) % 1.0 - 0.5
    current = (np.interp(at_sample, phase, plus) + np.interp(at_sample, phase, minus)) / 2
    if not current > 0:
        raise ValueError("the DAC carries no current at the sampling instant, so the aux path cannot be set")
    parameters["aux_ohm"] = figures["aux_weight"] * 0.5 * figures["model_ring_mv"] * 1e-3 / current

    path = Path(folder) / "ringing.txt"
    quiet = dict(aux_ohm=0.0, tank_noise=0.0, comparator_noise=0.0, offset=0.0, open_loop=1, impulse_at=4)
    model.write_parameters(path, dict(parameters, **quiet), plus, minus)
    values = model.open_loop(binary, folder, "ringing", path, 16)
    try:
        samples = [values[6 + k] for k in range(10)]
    except KeyError:
        raise model.ModelError("the open-loop run printed too few samples") from None
    figures.update({"aux_ohm": parameters["aux_ohm"],
                    "model_ring_phase_ps": ring_phase(samples, f0=parameters["f0"]) * 1e12})
    return parameters


def fitted(folder, codes, found):
    """fit, then the model built in folder/verilator and calibrated: the binary, parameters, tables and figures."""
    parameters, plus, minus, figures = fit(codes, found)
    binary = model.build(Path(folder) / "verilator")
    return binary, calibrate(binary, folder, parameters, plus, minus, figures), plus, minus, figures
