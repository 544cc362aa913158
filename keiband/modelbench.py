"""Model bench: the model's parameters from block simulations at this corner, then the tone set at -6 dBFS with the
comparator offset at its mean and at the offset row's 3 sigma bound either side, and the stuck-state sweep.

It shares no run with another bench and keeps nothing after it. With KEIBAND_MODEL_CURVE set (make model) it
also writes the worst tone's spectrum, SNDR against input level and SNDR against tone frequency to build/.
"""

import os
import sys

import numpy as np

from . import idealloop, model, modelfit, modulator, ngspice, searches, spectrum, stimulus

CYCLES = 65536
WEAK_DBFS = -40.0
WEAK_CYCLES = 65536  # 16384-cycle records read the -40 dBFS tones about 1 dB low
# The stuck-state sweep: every level, from rest and after a full-scale burst, on short records, because a
# stuck loop stays stuck
LEVELS = np.arange(-80.0, 0.1, 5.0)
RUN_CYCLES = 4096
BURST = 256
# The offset row holds 3 sigma of the StrongARM's offset within 10 mV. The bench cannot draw mismatch, so the
# loop is judged at its own systematic offset and 10 mV either side of it.
OFFSET_BOUND = 10e-3
CURVE_TONES = 33  # across the band, for make model


def level_amplitude(dbfs):
    """Input amplitude at a level, against the -6 dBFS amplitude of every bench."""
    return stimulus.TONE_AMPLITUDE * 10 ** ((dbfs + 6.0) / 20)


def input_tones(cycles):
    """Input frequencies of the tone set: each folded tone comes from fs less it."""
    return [model.FS - f for f in idealloop.tone_set(cycles)]


def plot_levels(levels, sndr, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels, sndr = np.asarray(levels, float), np.asarray(sndr, float)
    missing = ~np.isfinite(sndr)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(levels, sndr, "o-", ms=3, lw=0.8)
    axes.axhline(40, color="0.5", lw=0.6, ls="--")
    axes.axhline(0, color="0.5", lw=0.6, ls=":")
    if missing.any():
        floor = np.nanmin(sndr) - 5 if (~missing).any() else 0.0
        axes.plot(levels[missing], np.full(missing.sum(), floor), "x", color="C3", ms=5,
                  label="no tone found in the record")
        axes.legend(fontsize=8, loc="upper left")
    modulator.finish_plot(figure, axes, path, title, "input level (dBFS)", "SNDR in 4 MHz (dB)")


def plot_tones(tones_mhz, sndr, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(tones_mhz, sndr, "o-", ms=3, lw=0.8)
    axes.axhline(40, color="0.5", lw=0.6, ls="--")
    modulator.finish_plot(figure, axes, path, title, "tone after sampling (MHz)", "SNDR in 4 MHz (dB)")


def sndr_or_nan(bits, frequency):
    """SNDR of a record, NaN where the idle cycle carries no tone (the spectrum module refuses it)."""
    try:
        return model.tone_figures(bits, frequency)[1]
    except ValueError:
        return float("nan")


def main():
    log = lambda line: print(line, file=sys.stderr)
    folder, _, _ = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    codes, found = searches.trimmed(log=log)
    binary, parameters, plus, minus, figures = modelfit.fitted(folder, codes, found)
    offsets = {"mean": parameters["offset"], "low": parameters["offset"] - OFFSET_BOUND,
               "high": parameters["offset"] + OFFSET_BOUND}

    def write(name, offset, k):
        path = folder / f"{name}.txt"
        model.write_parameters(path, dict(parameters, offset=offsets[offset], seed=seed * 1000 + k), plus, minus)
        return path

    # -6 dBFS on the tone set
    results = []
    for k, frequency in enumerate(input_tones(CYCLES)):
        for offset in offsets:
            name = f"tone{k}_{offset}"
            bits = model.run(binary, folder, name, stimulus.TONE_AMPLITUDE, frequency, CYCLES,
                             parameters=write(name, offset, k))
            tone, sndr = model.tone_figures(bits, frequency)
            log(f"# tone {k} offset {offset}: {frequency / 1e6:.4f} MHz "
                f"({spectrum.alias(frequency, model.FS) / 1e6:.4f} after folding), {tone:.2f} dBFS, SNDR {sndr:.2f} dB")
            results.append((sndr, k, offset, frequency, bits))
        figures[f"sndr_tone{k}_db"] = min(row[0] for row in results if row[1] == k)
    for offset in offsets:
        figures[f"sndr_offset_{offset}_db"] = min(row[0] for row in results if row[2] == offset)
    sndr, worst, worst_offset, frequency, bits = min(results, key=lambda row: row[0])
    figures.update({"sndr_db": sndr, "worst_tone": worst, "worst_tone_mhz": frequency / 1e6,
                    "worst_offset_mv": offsets[worst_offset] * 1e3})

    # -40 dBFS on the tone set; a record with no tone counts as the lowest
    weak_sndr = []
    for k, frequency in enumerate(input_tones(WEAK_CYCLES)):
        for offset in offsets:
            name = f"weak{k}_{offset}"
            weak_bits = model.run(binary, folder, name, level_amplitude(WEAK_DBFS), frequency, WEAK_CYCLES,
                                  parameters=write(name, offset, k))
            value = sndr_or_nan(weak_bits, frequency)
            weak_sndr.append(value)
            log(f"# -40 dBFS tone {k} offset {offset}: SNDR {value:.2f} dB")
    figures["sndr_m40_db"] = float(np.min(np.nan_to_num(weak_sndr, nan=-np.inf)))
    if not np.isfinite(figures["sndr_m40_db"]):
        log("# sndr_m40_db: a -40 dBFS record carries no tone")
        figures["sndr_m40_db"] = -99.0

    # stuck state: the longest run of equal decisions after warm-up, over every level, tone, offset and start
    longest = 0
    for level in LEVELS:
        for k, frequency in enumerate(input_tones(RUN_CYCLES)):
            for offset in offsets:
                for burst in (0, BURST):
                    run_bits = model.run(binary, folder, "run", level_amplitude(level), frequency, RUN_CYCLES,
                                         parameters=write("run", offset, k), burst=burst,
                                         burst_amplitude=level_amplitude(0.0))
                    longest = max(longest, model.longest_run(run_bits))
        log(f"# longest run up to {level:+.0f} dBFS is {longest}")
    figures["longest_run"] = longest

    if os.environ.get("KEIBAND_MODEL_CURVE"):
        build = ngspice.ROOT / "build"
        modulator.plot(bits, model.FS, build / f"model_{corner}_spectrum.png",
                       f"keiband model, {CYCLES} cycles at {frequency / 1e6:.4f} MHz, {corner}: SNDR {sndr:.1f} dB")
        curve = []
        for level in LEVELS:
            level_bits = model.run(binary, folder, "level", level_amplitude(level), frequency, CYCLES,
                                   parameters=write("level", worst_offset, worst))
            curve.append(sndr_or_nan(level_bits, frequency))
            log(f"# level {level:+.0f} dBFS: SNDR {curve[-1]:.2f} dB")
        np.savetxt(build / f"model_{corner}_levels.txt", np.column_stack([LEVELS, curve]), fmt="%.3f",
                   header="level_dbfs sndr_db", comments="# ")
        plot_levels(LEVELS, curve, build / f"model_{corner}_levels.png",
                    f"keiband model, {corner}, {frequency / 1e6:.4f} MHz, {CYCLES} cycles, offset {offsets[worst_offset] * 1e3:+.1f} mV")

        folded = [idealloop.CENTRE + (k + 0.5 - CURVE_TONES / 2) * idealloop.BAND / CURVE_TONES for k in range(CURVE_TONES)]
        across = []
        for k, f in enumerate(folded):
            across_bits = model.run(binary, folder, "across", stimulus.TONE_AMPLITUDE, model.FS - f, CYCLES,
                                    parameters=write("across", "mean", k))
            across.append(sndr_or_nan(across_bits, model.FS - f))
        tones_mhz = np.array(folded) / 1e6
        np.savetxt(build / f"model_{corner}_tones.txt", np.column_stack([tones_mhz, across]), fmt="%.4f",
                   header="tone_mhz sndr_db", comments="# ")
        plot_tones(tones_mhz, across, build / f"model_{corner}_tones.png",
                   f"keiband model, {corner}, -6 dBFS, {CYCLES} cycles, offset at its mean")
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
