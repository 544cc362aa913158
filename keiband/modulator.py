"""The whole modulator on transistors: trim searches, then 64 + 256 clock cycles with a -6 dBFS tone and an escape
from the stuck state, then the model with this corner's parameters on the same stimulus."""

import math
import os
import sys
import time

import numpy as np

from . import model, modelfit, ngspice, searches, spectrum, stimulus

# make sim sets these for longer records and other tones; the bench runs 256 cycles at 433 MHz
CYCLES = int(os.environ.get("KEIBAND_CYCLES", 256))
F_INPUT = float(os.environ.get("KEIBAND_TONE_HZ", 433e6))  # 433 MHz folds to 143 MHz, 1 MHz below fs/4
STEP = 20e-12
SUPPLY_RAMP = 10e-9
POWER_UP = 500e-9  # the front settles 222 ns after the ramp at tt and 413 ns at ss_1v71_m40 (powerup bench, 2 us run)
NOISE_SEEDS = 4  # model runs with seeded noise beside a long record
# 64 warm-up cycles after power-up, then the 256 that are read
WARMUP = 64 + math.ceil((POWER_UP - stimulus.CLOCK_DELAY) / stimulus.PERIOD)

# Escape from the stuck state, after the record: the tone drops to -40 dBFS and a strong input at fs, which the
# sampling folds to DC, holds every decision at +1 for FORCE cycles, as a weak input left alone can on a loop
# without a cure. After the release no run of equal decisions may pass 32 cycles; a loop without a cure
# that is let go at -1 falls into the +1 state.
WEAK_DBFS = -40.0
FORCE = 48
FORCE_AMPLITUDE = 0.6  # V peak differential, about four times full scale; 0.3 V did not hold the cured loop at tt
FORCE_PHASE = 0.0  # degrees of the fs input at the sampling instants; 180 degrees held -1 at tt
HELD = 16  # forced cycles that must all carry one decision
ESCAPE = 64


def segment_start():
    """Clock cycle, counted like WARMUP, at which the escape segment starts."""
    return WARMUP + CYCLES


def input_sources(tone_amplitude, weak_amplitude, sample_delay):
    """The input: the tone, then from the segment's start the weak tone with the fs input over FORCE cycles.

    Each change is a sine source in series that starts at a zero crossing of the sine it adds, so the input
    stays continuous.
    """
    start = stimulus.CLOCK_DELAY + segment_start() * stimulus.PERIOD
    step_at = math.ceil(start * F_INPUT) / F_INPUT
    # fs input with FORCE_PHASE at the sampling instants; it starts and stops at its own zero crossings
    theta = math.radians(FORCE_PHASE) - 2 * math.pi * stimulus.FS * (stimulus.CLOCK_DELAY + sample_delay)
    first = math.ceil(start * stimulus.FS + theta / (2 * math.pi))
    force_on = (first - theta / (2 * math.pi)) / stimulus.FS
    force_off = force_on + FORCE * stimulus.PERIOD
    lines = []
    for pin, sign in (("inp", 1), ("inn", -1)):
        lines += [f"v{pin} {pin}_a 0 sin(0 {sign * tone_amplitude / 2:.6g} {F_INPUT:.12g} 0 0 0)",
                  f"v{pin}_weak {pin}_b {pin}_a sin(0 {-sign * (tone_amplitude - weak_amplitude) / 2:.6g} "
                  f"{F_INPUT:.12g} {step_at:.12g} 0 0)",
                  f"v{pin}_force {pin}_c {pin}_b sin(0 {sign * FORCE_AMPLITUDE / 2:.6g} {stimulus.FS:.12g} {force_on:.12g} 0 0)",
                  f"v{pin}_release {pin}_src {pin}_c sin(0 {-sign * FORCE_AMPLITUDE / 2:.6g} {stimulus.FS:.12g} "
                  f"{force_off:.12g} 0 0)",
                  f"r{pin} {pin}_src {pin} {stimulus.R_SOURCE}"]
    return "\n".join(lines) + "\n", force_off


def whole_circuit_deck(codes, tone_amplitude, sample_delay):
    weak = tone_amplitude * 10 ** ((WEAK_DBFS + 6.0) / 20)  # tone_amplitude is -6 dBFS
    inputs, _ = input_sources(tone_amplitude, weak, sample_delay)
    stop = stimulus.CLOCK_DELAY + (segment_start() + FORCE + ESCAPE + 1) * stimulus.PERIOD
    body = f"""
{stimulus.supply(SUPPLY_RAMP)}
{stimulus.clock()}
{stimulus.sine(stimulus.SINE_AMPLITUDE, stimulus.SINE_PEAK)}
{inputs}{stimulus.pins('f_trim', codes['f_code'])}{stimulus.pins('q_trim', codes['q_code'])}{stimulus.pins('p_trim', codes['p_code'])}
xdut vdd vss inp inn lp ln lct clk sinp sinn
+ f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5 q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_trim6
+ p_trim0 p_trim1 p_trim2 p_trim3 dout clkout keiband
xcoil lp ln lct coil
{stimulus.digital_loads('dout')}{stimulus.digital_loads('clkout')}
.control
save v(dout) v(lp) v(ln) i(vsupply)
tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
linearize v(dout) v(lp) v(ln) i(vsupply)
let vtank = v(lp) - v(ln)
let isupply = -i(vsupply)
wrdata whole.txt v(dout) vtank isupply
.endc
"""
    return ngspice.deck("modulator: whole circuit, -6 dBFS tone", body)


def bits_from_dout(t, dout, vdd, cycles=CYCLES, start=WARMUP, read=None):
    """One decision a clock period from cycle start on, read where dout is furthest from its edges (over the
    record from WARMUP), or at the read phase given."""
    first = stimulus.CLOCK_DELAY
    if read is None:
        high = dout > vdd / 2
        edges = t[1:][high[1:] != high[:-1]]
        edges = edges[(edges > first + WARMUP * stimulus.PERIOD) & (edges < first + (WARMUP + CYCLES) * stimulus.PERIOD)]
        if len(edges) < 8:
            raise ngspice.SimulationError("dout hardly moves, so the loop is not working")
        phases = np.mod(edges - first, stimulus.PERIOD) / stimulus.PERIOD
        # the read phase is half a period from the circular mean of the edges
        mean_edge = math.atan2(np.mean(np.sin(2 * math.pi * phases)), np.mean(np.cos(2 * math.pi * phases))) / (2 * math.pi)
        read = np.mod(mean_edge + 0.5, 1.0)
    times = first + (start + np.arange(cycles) + read) * stimulus.PERIOD
    if times[-1] > t[-1]:
        raise ngspice.SimulationError("the transient ends before the last decision to be read")
    return np.where(np.interp(times, t, dout) > vdd / 2, 1.0, -1.0), read


def escape(t, dout, vdd, read):
    """The forced decision, the cycles after the release until the loop first takes the other one, and the
    decisions after the release."""
    forced, _ = bits_from_dout(t, dout, vdd, HELD, segment_start() + FORCE - HELD, read)
    if not np.all(forced == forced[0]):
        raise ngspice.SimulationError(f"the fs input did not hold one decision over the last {HELD} forced cycles")
    after, _ = bits_from_dout(t, dout, vdd, ESCAPE, segment_start() + FORCE, read)
    other = np.flatnonzero(after != forced[0])
    return forced[0], (int(other[0]) if other.size else ESCAPE), after


def plot(bits, fs, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(bits)
    frequency = np.arange(len(power)) * fs / len(bits)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency / 1e6, 10 * np.log10(np.maximum(power / 0.5, 1e-12)), lw=0.8)
    axes.axvspan((fs / 4 - 2e6) / 1e6, (fs / 4 + 2e6) / 1e6, color="0.85")
    finish_plot(figure, axes, path, title, "frequency after sampling (MHz)", "dBFS per bin")


def finish_plot(figure, axes, path, title, xlabel, ylabel):
    import matplotlib.pyplot as plt

    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    started = time.time()
    log = lambda line: print(line, file=sys.stderr)
    folder, _, _ = ngspice.environment()
    vdd = searches.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    codes, found = searches.trimmed(log=log)

    # transistors
    transient_started = time.time()
    # The drawn core's extraction made this transient run past a 25-minute guard on a loaded machine (about
    # 13 jobs on 8 cores), so the guard is wider; the figure does not depend on it.
    ngspice.run("whole", whole_circuit_deck(codes, stimulus.TONE_AMPLITUDE, found["sample_delay"]),
                minutes=70 * (WARMUP + CYCLES + FORCE + ESCAPE) / (WARMUP + 256))
    transient_minutes = (time.time() - transient_started) / 60
    t, columns = ngspice.table("whole.txt", ["dout", "vtank", "isupply"])
    bits, read = bits_from_dout(t, columns["dout"], vdd)
    try:
        forced, escape_cycles, after = escape(t, columns["dout"], vdd, read)
    except ngspice.SimulationError as error:
        # the escape figures are left out, so that their row fails and the record's rows still stand
        log(f"# no escape figures: {error}")
        forced = None
    f_tone = spectrum.alias(F_INPUT, stimulus.FS)
    window = (t >= stimulus.CLOCK_DELAY + WARMUP * stimulus.PERIOD) & (t < stimulus.CLOCK_DELAY + segment_start() * stimulus.PERIOD)
    figures = {
        "tone_dbfs": spectrum.tone_dbfs(bits, stimulus.FS, f_tone),
        "power_mw": float(np.mean(columns["isupply"][window]) * vdd * 1e3),
        "align_ps": found["offset"] * 1e12,
        "tank_peak_v": float(np.max(np.abs(columns["vtank"][window]))),
        "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": codes["p_code"],
        "transient_minutes": transient_minutes,
    }
    if forced is not None:
        figures.update({"forced_decision": forced, "escape_cycles": escape_cycles, "escape_run": model.longest_run(after)})
    # 256 cycles resolve the 4 MHz band in about two bins, all inside the tone's lobe; longer records
    # (make sim CYCLES=4096) also give the SNDR
    spare = spectrum.noise_bins(len(bits), stimulus.FS, f_tone)
    long_record = spare >= spectrum.MIN_NOISE_BINS
    if long_record:
        figures["sndr_db"] = spectrum.sndr_db(bits, stimulus.FS, f_tone)
    else:
        log(f"# sndr_db not printed: {len(bits)} cycles leave {spare} band bins outside the tone")
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    plot(bits, stimulus.FS, folder / "spectrum.png",
         f"keiband bitstream, {CYCLES} cycles at {F_INPUT / 1e6:g} MHz, {corner}: tone {figures['tone_dbfs']:.1f} dBFS")

    # the model with this corner's parameters on the same tone, level and record length
    binary, parameters, plus, minus, fitted = modelfit.fitted(folder, codes, found)
    path = folder / "parameters.txt"
    model.write_parameters(path, parameters, plus, minus)
    model_bits = model.run(binary, folder, "model", stimulus.TONE_AMPLITUDE, F_INPUT, CYCLES, parameters=path)
    figures["model_tone_dbfs"] = spectrum.tone_dbfs(model_bits, stimulus.FS, f_tone)
    figures["tone_delta_db"] = figures["model_tone_dbfs"] - figures["tone_dbfs"]
    if long_record:
        # the model silent, then on seeded noise
        runs = [("model_quiet", dict(parameters, tank_noise=0.0, comparator_noise=0.0))]
        runs += [(f"model_{seed}", dict(parameters, seed=seed)) for seed in range(1, NOISE_SEEDS + 1)]
        for name, values in runs:
            model.write_parameters(folder / f"{name}.txt", values, plus, minus)
            model_bits = model.run(binary, folder, name, stimulus.TONE_AMPLITUDE, F_INPUT, CYCLES,
                                   parameters=folder / f"{name}.txt")
            figures[f"{name}_sndr_db"] = spectrum.sndr_db(model_bits, stimulus.FS, f_tone)
    # the fit's own figures: the ring-down's Q, and the sampled response to one decision with the switch instant
    figures.update({name: value for name, value in fitted.items() if name not in figures})
    figures["bench_minutes"] = (time.time() - started) / 60
    ngspice.report(figures)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, KeyError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
