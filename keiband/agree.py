"""Agreement bench: the in-band tone of the whole circuit on transistors and of the model, same 256-cycle stimulus.

The transistor run is the modulator bench's deck, and the model takes this corner's parameters from the same
kind of block simulations as the model bench, run here again.
"""

import sys

from . import model, modelfit, modulator, ngspice, searches, spectrum, stimulus


def main():
    log = lambda line: print(line, file=sys.stderr)
    folder, _, _ = ngspice.environment()
    vdd = searches.corner_vdd()

    # transistors
    codes, _, _, _, bits, _ = modulator.transistor_run(vdd, log)
    folded = spectrum.alias(modulator.F_INPUT, stimulus.FS)
    transistors = spectrum.tone_dbfs(bits, stimulus.FS, folded)

    # model, on the same tone, level and record length
    binary, parameters, plus, minus, figures = modelfit.fitted(folder, log)
    path = folder / "parameters.txt"
    model.write_parameters(path, parameters, plus, minus)
    model_bits = model.run(binary, folder, "tone", stimulus.TONE_AMPLITUDE, modulator.F_INPUT, modulator.CYCLES,
                           parameters=path)
    modelled = spectrum.tone_dbfs(model_bits, stimulus.FS, folded)
    log(f"# tone at {modulator.F_INPUT / 1e6:g} MHz over {modulator.CYCLES} cycles: transistors {transistors:.2f} dBFS, "
        f"model {modelled:.2f} dBFS")
    ngspice.report({"tone_delta_db": modelled - transistors, "transistor_dbfs": transistors, "model_dbfs": modelled,
                    "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": codes["p_code"],
                    "q_loaded": figures["q_loaded"], "aux_weight": figures["aux_weight"]})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, KeyError) as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
