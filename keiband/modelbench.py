"""Model bench: the model's parameters from block simulations at this corner, then eight tones of 65 536 cycles.

It shares no run with another bench and keeps nothing after it. With KEIBAND_MODEL_CURVE set (make model) it
also writes the worst tone's spectrum and the SNDR against input level to build/.
"""

import os
import sys

import numpy as np

from . import model, modelfit, modulator, ngspice, searches, spectrum, stimulus

CYCLES = 65536
LEVELS = np.arange(-60.0, 0.1, 5.0)  # dBFS, for the curve of make model


def level_amplitude(dbfs):
    """Input amplitude at a level, against the -6 dBFS amplitude of every bench."""
    return stimulus.TONE_AMPLITUDE * 10 ** ((dbfs + 6.0) / 20)


def plot_levels(levels, sndr, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels, sndr = np.asarray(levels, float), np.asarray(sndr, float)
    missing = ~np.isfinite(sndr)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(levels, sndr, "o-", ms=3, lw=0.8)
    axes.axhline(40, color="0.5", lw=0.6, ls="--")
    if missing.any():
        floor = np.nanmin(sndr) - 5 if (~missing).any() else 0.0
        axes.plot(levels[missing], np.full(missing.sum(), floor), "x", color="C3", ms=5,
                  label="no tone in the record (idle cycle)")
        axes.legend(fontsize=8, loc="upper left")
    modulator.finish_plot(figure, axes, path, title, "input level (dBFS)", "SNDR in 4 MHz (dB)")


def main():
    log = lambda line: print(line, file=sys.stderr)
    folder, _, _ = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    codes, found = searches.trimmed(log=log)
    binary, parameters, plus, minus, figures = modelfit.fitted(folder, codes, found)

    results = []
    for k, frequency in enumerate(model.tones(CYCLES)):
        path = folder / f"parameters{k}.txt"
        model.write_parameters(path, dict(parameters, seed=seed * 1000 + k), plus, minus)
        bits = model.run(binary, folder, f"tone{k}", stimulus.TONE_AMPLITUDE, frequency, CYCLES, parameters=path)
        tone, sndr = model.tone_figures(bits, frequency)
        log(f"# tone {k}: {frequency / 1e6:.4f} MHz ({spectrum.alias(frequency, model.FS) / 1e6:.4f} after folding), "
            f"{tone:.2f} dBFS, SNDR {sndr:.2f} dB")
        figures[f"sndr_tone{k}_db"] = sndr
        figures[f"tone{k}_dbfs"] = tone
        results.append((sndr, k, frequency, bits))
    sndr, worst, frequency, bits = min(results, key=lambda row: row[0])
    figures.update({"sndr_db": sndr, "worst_tone": worst, "worst_tone_mhz": frequency / 1e6})

    if os.environ.get("KEIBAND_MODEL_CURVE"):
        build = ngspice.ROOT / "build"
        modulator.plot(bits, model.FS, build / f"model_{corner}_spectrum.png",
                       f"keiband model, {CYCLES} cycles at {frequency / 1e6:.4f} MHz, {corner}: SNDR {sndr:.1f} dB")
        curve = []
        for level in LEVELS:
            level_bits = model.run(binary, folder, f"level{level:+.0f}", level_amplitude(level), frequency, CYCLES,
                                   parameters=folder / f"parameters{worst}.txt")
            try:
                curve.append(model.tone_figures(level_bits, frequency)[1])
            except ValueError as error:
                # at small inputs the loop can lock into an idle cycle that carries no tone at all
                curve.append(float("nan"))
                log(f"# level {level:+.0f} dBFS: no SNDR, {error}")
                continue
            log(f"# level {level:+.0f} dBFS: SNDR {curve[-1]:.2f} dB")
        np.savetxt(build / f"model_{corner}_levels.txt", np.column_stack([LEVELS, curve]), fmt="%.3f",
                   header=f"input level (dBFS), SNDR (dB); model bench at {corner}, tone {frequency / 1e6:.4f} MHz")
        plot_levels(LEVELS, curve, build / f"model_{corner}_levels.png",
                    f"keiband model, {corner}, {frequency / 1e6:.4f} MHz, {CYCLES} cycles")
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
