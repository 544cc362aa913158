"""Builds and runs the real-number model (model/keiband.sv) in Verilator, and maps a loop onto its parameters."""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import firdac, idealloop, spectrum, tank

ROOT = Path(__file__).resolve().parent.parent
FS = tank.FS
PERIOD = 1 / FS
PULSE_POINTS = 64
WARMUP = 1024
# the model's parameter names, as model/keiband.sv reads them
NAMES = ("f0", "l_tank", "r_coil", "q_small", "q_work", "a_work", "tank_noise", "gm", "gm_c3", "aux_ohm",
         "pulse_centre", "sample_delay", "latch_delay", "dout_delay", "clkout_delay", "offset", "comparator_noise",
         "seed", "open_loop", "impulse_at", "dither_amplitude", "dither_tap0", "dither_tap1", "dither_tap2",
         "dither_weight0", "dither_weight1", "dither_weight2", "lfsr_state", "feedback_gain", "feedback_coefficient", "feedback_delay")


class ModelError(RuntimeError):
    pass


def build(folder):
    """Verilate the model with its runner into folder/obj through the Makefile; return the binary."""
    folder = Path(folder)
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "model-binary", f"MODEL_BUILD={folder.resolve()}"],
                          capture_output=True, text=True)
    binary = folder / "obj" / "keiband_tb"
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"the model did not build:\n{done.stdout}{done.stderr}")
    return binary


def write_parameters(path, parameters, plus, minus):
    """The parameter file: one 'name value' a line, then the two pulse tables."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    if plus.shape != (PULSE_POINTS,) or minus.shape != (PULSE_POINTS,):
        raise ModelError(f"a pulse table needs {PULSE_POINTS} points")
    lines = []
    for name, value in parameters.items():
        if name not in NAMES:
            raise ModelError(f"the model has no parameter {name}")
        if value is None or not np.isfinite(value):
            raise ModelError(f"the parameter {name} has no value")
        lines.append(f"{name} {value:.12g}")
    lines += [f"pulse {k} {a:.12g} {b:.12g}" for k, (a, b) in enumerate(zip(plus, minus))]
    Path(path).write_text("\n".join(lines) + "\n")


def launch(binary, folder, name, arguments):
    """One run of the verilated runner in folder, its output kept in name.log; returns its standard output."""
    folder = Path(folder)
    done = subprocess.run([str(Path(binary).resolve()), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return done.stdout


def run(binary, folder, name, amplitude, frequency, cycles, warmup=WARMUP, parameters=None, burst=0,
        burst_amplitude=0.0):
    """Run the model on one tone; return the bits (+1/-1) as dout gives them. The first `burst` cycles of the
    warm-up carry burst_amplitude in place of amplitude."""
    bits_path = (Path(folder) / f"{name}.bits").resolve()
    arguments = [f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+cycles={cycles}",
                 f"+warmup={warmup}", f"+bits={bits_path}", f"+burst={burst}",
                 f"+burst_amplitude={burst_amplitude:.12g}"]
    if parameters:
        arguments.append(f"+params={Path(parameters).resolve()}")
    launch(binary, folder, name, arguments)
    bits = np.loadtxt(bits_path, ndmin=1)
    if bits.shape != (cycles,) or not np.all(np.abs(bits) == 1):
        raise ModelError(f"the model run {name} wrote {bits.shape[0]} bits, not {cycles} of +1 or -1")
    return bits


def open_loop(binary, folder, name, parameters, samples):
    """The comparator input after one decision, from the model's open-loop mode."""
    output = launch(binary, folder, name, ["+cycles=1", f"+warmup={samples + 8}",
                                           f"+bits={(Path(folder) / (name + '.bits')).resolve()}",
                                           f"+params={Path(parameters).resolve()}"])
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "sample":
            values[int(words[1])] = float(words[2])
    return values


# The ideal loop of keiband/idealloop.py in the model's units

INDUCTANCE = 20e-9
U = idealloop.UNIT


def ideal_parameters(setting=idealloop.Setting(), switch_offset=0.0, sample_offset=0.0, noise=0.0, seed=1,
                     pulse_scale=1.0, aux_sign=1.0):
    """Model parameters of an ideal-loop setting, with the raised-cosine pulse, and the current that is one
    unit of the ideal loop (u over w0 L)."""
    f_main, f_aux = idealloop.coefficients()
    f0 = tank.F0 * (1 + setting.f0_error / 100)
    w0l = 2 * math.pi * tank.F0 * INDUCTANCE
    unit_current = U / w0l
    _, _, net = idealloop.conductances(setting.q, setting.gdrop)
    q_small = math.inf if net <= 0 else 1 / net
    centre = 400e-12
    phase = (np.arange(PULSE_POINTS) + 0.5) / PULSE_POINTS
    pulse = pulse_scale * f_main * unit_current * firdac.raised_cosine(phase)
    parameters = {
        "f0": f0, "l_tank": INDUCTANCE,
        "q_small": q_small, "q_work": setting.q, "a_work": idealloop.WORKING_SWING,
        "gm": 1e-3, "gm_c3": 0.0,
        "aux_ohm": aux_sign * setting.aux * f_aux / f_main * w0l,
        "pulse_centre": centre, "sample_delay": centre + sample_offset * PERIOD,
        "latch_delay": (1.5 + switch_offset - sample_offset) * PERIOD,
        "offset": 0.0, "comparator_noise": noise, "seed": seed,
    }
    return parameters, pulse, unit_current


def ideal_amplitude(setting, dbfs, gm=1e-3):
    """Input amplitude (V peak differential) of the ideal loop's tone at a level, for the model's Gm."""
    w0l = 2 * math.pi * tank.F0 * INDUCTANCE
    return idealloop.input_current(setting.q, dbfs) * U / w0l / gm


def tones(cycles, count=idealloop.TONES):
    """The input frequencies of the ideal loop's tones: each folded tone comes from fs less it."""
    return [FS - f for f in idealloop.tone_frequencies(cycles, count)]


def longest_run(bits):
    """Length of the longest run of equal decisions."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ModelError("no decisions to take a run length of")
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate([[-1], edges, [bits.size - 1]])
    return int(np.max(np.diff(bounds)))


def tone_figures(bits, frequency):
    folded = spectrum.alias(frequency, FS)
    return spectrum.tone_dbfs(bits, FS, folded), spectrum.sndr_db(bits, FS, folded)


# Agreement with the ideal loop on the same tones, seed and record

IMPULSE_TOLERANCE = 0.005  # in units of u, against responses of about 1
TONE_TOLERANCE_DB = 0.2
SNDR_TOLERANCE_DB = 1.5


def ideal_agreement(binary, folder, setting, cycles=16384, dbfs=idealloop.INPUT_DBFS, seed=idealloop.SEED, **variant):
    """The model against keiband.idealloop for one setting: the largest difference of the open-loop response
    (in u), of the tone power of each tone, and of the lowest tone's SNDR. variant passes pulse_scale or
    aux_sign to ideal_parameters, to show that a wrong model is told apart."""
    folder = Path(folder)
    parameters, pulse, _ = ideal_parameters(setting, seed=seed, **variant)
    opened = dict(parameters, open_loop=1, impulse_at=4)
    write_parameters(folder / "ideal_open.txt", opened, pulse, pulse)
    samples = open_loop(binary, folder, "ideal_open", folder / "ideal_open.txt", 16)
    if any(4 + k not in samples for k in range(16)):
        raise ModelError("the open-loop run printed too few samples")
    response = np.array([samples[4 + k] for k in range(16)]) / U
    # one decision rings the tank to about u, where the pair has hardly compressed: the small-signal Q
    ideal_response = idealloop.impulse_response(q=parameters["q_small"], aux=setting.aux, samples=16)
    write_parameters(folder / "ideal.txt", parameters, pulse, pulse)
    amplitude = ideal_amplitude(setting, dbfs)
    ideal_rows = idealloop.figures([setting], cycles=cycles, dbfs=dbfs, noise=0.0, seed=seed)[setting]
    rows = []
    for k, frequency in enumerate(tones(cycles)):
        bits = run(binary, folder, f"ideal_tone{k}", amplitude, frequency, cycles, parameters=folder / "ideal.txt")
        rows.append(tone_figures(bits, frequency))
    return {
        "impulse": float(np.max(np.abs(response - ideal_response))),
        "tone_db": max(abs(row[0] - ideal[1]) for row, ideal in zip(rows, ideal_rows)),
        "lowest_sndr_db": min(row[1] for row in rows) - idealloop.lowest(ideal_rows)[2],
    }


def agrees(difference):
    return (difference["impulse"] <= IMPULSE_TOLERANCE and difference["tone_db"] <= TONE_TOLERANCE_DB
            and abs(difference["lowest_sndr_db"]) <= SNDR_TOLERANCE_DB)
