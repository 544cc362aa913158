"""The whole modulator on transistors: trim searches, then 64 + 256 clock cycles with a -6 dBFS tone, then the model
with this corner's parameters on the same stimulus."""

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


def whole_circuit_deck(codes, tone_amplitude):
    stop = stimulus.CLOCK_DELAY + (WARMUP + CYCLES) * stimulus.PERIOD
    body = f"""
{stimulus.supply(SUPPLY_RAMP)}
{stimulus.clock()}
{stimulus.sine(stimulus.SINE_AMPLITUDE, stimulus.SINE_PEAK)}
{stimulus.tone(tone_amplitude, F_INPUT)}
{stimulus.pins('f_trim', codes['f_code'])}{stimulus.pins('q_trim', codes['q_code'])}{stimulus.pins('p_trim', codes['p_code'])}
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


def bits_from_dout(t, dout, vdd, cycles=CYCLES):
    """One decision a clock period, read where dout is furthest from its edges."""
    first = stimulus.CLOCK_DELAY
    high = dout > vdd / 2
    edges = t[1:][high[1:] != high[:-1]]
    edges = edges[edges > first + WARMUP * stimulus.PERIOD]
    if len(edges) < 8:
        raise ngspice.SimulationError("dout hardly moves, so the loop is not working")
    phases = np.mod(edges - first, stimulus.PERIOD) / stimulus.PERIOD
    # the read phase is half a period from the circular mean of the edges
    mean_edge = math.atan2(np.mean(np.sin(2 * math.pi * phases)), np.mean(np.cos(2 * math.pi * phases))) / (2 * math.pi)
    read = np.mod(mean_edge + 0.5, 1.0)
    times = first + (WARMUP + np.arange(cycles) + read) * stimulus.PERIOD
    if times[-1] > t[-1]:
        times -= stimulus.PERIOD
    return np.where(np.interp(times, t, dout) > vdd / 2, 1.0, -1.0), read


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
    ngspice.run("whole", whole_circuit_deck(codes, stimulus.TONE_AMPLITUDE), minutes=70 * (WARMUP + CYCLES) / (WARMUP + 256))
    transient_minutes = (time.time() - transient_started) / 60
    t, columns = ngspice.table("whole.txt", ["dout", "vtank", "isupply"])
    bits, _ = bits_from_dout(t, columns["dout"], vdd)
    f_tone = spectrum.alias(F_INPUT, stimulus.FS)
    window = t >= stimulus.CLOCK_DELAY + WARMUP * stimulus.PERIOD
    figures = {
        "tone_dbfs": spectrum.tone_dbfs(bits, stimulus.FS, f_tone),
        "power_mw": float(np.mean(columns["isupply"][window]) * vdd * 1e3),
        "align_ps": found["offset"] * 1e12,
        "tank_peak_v": float(np.max(np.abs(columns["vtank"][window]))),
        "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": codes["p_code"],
        "transient_minutes": transient_minutes,
    }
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
