"""The model against a long whole-circuit record on the same tone and length (doc/long_runs.rst).

    python3 -m keiband.compare RUN PARAMETERS --tone F --cycles N

RUN is the folder of a modulator bench run (make sim), PARAMETERS a parameter file that the model bench
wrote at the same corner and view.
"""

import argparse
import os
import sys
from pathlib import Path

from . import model, modulator, ngspice, spectrum, stimulus


def transistor_bits(folder, cycles, vdd):
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER="", SIGNOFF_NETLIST="")
    t, columns = ngspice.table("whole.txt", ["dout", "vtank", "isupply"])
    bits, _ = modulator.bits_from_dout(t, columns["dout"], vdd, cycles)
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.compare")
    parser.add_argument("run", type=Path)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--tone", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seeds", type=int, default=4, help="model runs, each with its own noise seed")
    args = parser.parse_args(argv)
    try:
        if not args.parameters.exists():
            raise model.ModelError(f"{args.parameters} is missing")
        folded = spectrum.alias(args.tone, stimulus.FS)
        bits = transistor_bits(args.run, args.cycles, args.vdd)
        print(f"transistors: tone {spectrum.tone_dbfs(bits, stimulus.FS, folded):.2f} dBFS, "
              f"SNDR {spectrum.sndr_db(bits, stimulus.FS, folded):.2f} dB")
        folder = Path("build") / "compare"
        folder.mkdir(parents=True, exist_ok=True)
        binary = model.build(folder)
        lines = [line for line in args.parameters.read_text().splitlines() if not line.startswith("seed ")]
        for seed in range(1, args.seeds + 1):
            path = folder / f"parameters_{seed}.txt"
            path.write_text("\n".join(lines + [f"seed {seed}"]) + "\n")
            model_bits = model.run(binary, folder, f"seed{seed}", stimulus.TONE_AMPLITUDE, args.tone, args.cycles,
                                   parameters=path)
            print(f"model, seed {seed}: tone {spectrum.tone_dbfs(model_bits, stimulus.FS, folded):.2f} dBFS, "
                  f"SNDR {spectrum.sndr_db(model_bits, stimulus.FS, folded):.2f} dB")
    except (ngspice.SimulationError, model.ModelError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
