"""The model against a long whole-circuit record on the same tone and length (doc/long_runs.rst).

    python3 -m keiband.compare RUN PARAMETERS --cycles N

RUN is the folder of a modulator bench run (make sim), PARAMETERS a parameter file that the model bench
wrote at the same corner and view. The tone and the clock period are read from the run's own deck, and the
model runs the tone that folds to the same fraction of its clock.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import model, modulator, ngspice, spectrum, stimulus


def transistor_bits(folder, cycles, vdd):
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER="", SIGNOFF_NETLIST="")
    t, columns = ngspice.table("whole.txt", ["dout", "vtank", "isupply"])
    bits, _ = modulator.bits_from_dout(t, columns["dout"], vdd, cycles)
    return bits


def record_stimulus(folder):
    """The input tone's frequency and the clock's period, as the run's deck wrote them."""
    text = (Path(folder) / "whole.sp").read_text()
    clock = re.search(r"(?m)^vclk \S+ 0 pulse\((?:\S+\s+){6}(\S+)\)", text)
    tone = re.search(r"(?m)^vinp \S+ 0 sin\(\S+ \S+ (\S+)", text)
    if not clock or not tone:
        raise ngspice.SimulationError(f"{folder}/whole.sp holds no clock or tone source")
    return float(tone[1]), float(clock[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.compare")
    parser.add_argument("run", type=Path)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seeds", type=int, default=4, help="model runs, each with its own noise seed")
    args = parser.parse_args(argv)
    try:
        if not args.parameters.exists():
            raise model.ModelError(f"{args.parameters} is missing")
        frequency, period = record_stimulus(args.run)
        tone = frequency * stimulus.FS * period
        folded = spectrum.alias(tone, stimulus.FS)
        bits = transistor_bits(args.run, args.cycles, args.vdd)
        print(f"transistors: tone {spectrum.tone_dbfs(bits, stimulus.FS, folded):.2f} dBFS, "
              f"SNDR {spectrum.sndr_db(bits, stimulus.FS, folded):.2f} dB")
        folder = Path("build") / "compare"
        folder.mkdir(parents=True, exist_ok=True)
        binary = model.build(folder)
        lines = [line for line in args.parameters.read_text().splitlines() if not line.startswith("seed ")]
        silent = [line for line in lines if line.split()[0] not in ("tank_noise", "comparator_noise")]
        runs = [("silent", silent + ["tank_noise 0", "comparator_noise 0"])]
        runs += [(f"seed {seed}", lines + [f"seed {seed}"]) for seed in range(1, args.seeds + 1)]
        for name, text in runs:
            path = folder / f"parameters_{name.replace(' ', '')}.txt"
            path.write_text("\n".join(text) + "\n")
            model_bits = model.run(binary, folder, name.replace(" ", ""), stimulus.TONE_AMPLITUDE, tone,
                                   args.cycles, parameters=path)
            print(f"model, {name}: tone {spectrum.tone_dbfs(model_bits, stimulus.FS, folded):.2f} dBFS, "
                  f"SNDR {spectrum.sndr_db(model_bits, stimulus.FS, folded):.2f} dB")
    except (ngspice.SimulationError, model.ModelError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
