"""Ideal loop of the modulator in numpy, which settles the working Q target and the aux weight."""

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import dither, firdac, spectrum, tank

# Time is in periods T and impedance in w0 L of the nominal tank. A voltage of 1 is then the comparator
# unit u, because one main pulse of weight f1,1 rings the tank to 0.309 x 3.23 = 1.0.
FS = tank.FS
BAND = 4e6
CENTRE = FS / 4
OMEGA = 2 * math.pi * tank.F0 / FS
UNIT = 0.05
WORKING_SWING = 0.10
FULL_SCALE_SWING = 0.135
Q_RANGE = (40.0, 100.0)
GDROP_MEASURED = 1.95
GDROP_GOAL = 1.0
AUX_SPREAD = 0.11
PAIR_SPREAD = 0.45
Q_STEP_LIMIT = 0.05

TONES = 8
WARMUP = 1024
CYCLES = 65536
SEED = 1
NOISE = 1e-3
INPUT_DBFS = -6.0

Q_WORKING = tank.Q_WORKING
AUX_WEIGHT = 0.8
Q_GRID = (50, 60, 70, 80, 85, 90, 100)
AUX_GRID = (0.8, 0.9, 1.0, 1.1, 1.2)

NODES, WEIGHTS = np.polynomial.legendre.leggauss(48)

# Small inputs and the band centre
LEVELS = tuple(range(-80, 1, 5))
OFFSETS_MV = (0.0, -5.55, 6.04)
BURST = 256
LEVEL_CYCLES = 16384
RUN_LIMIT = 32
WEAK_DBFS = -40.0

# Working Q, aux weight and small-signal Q with the DAC switching, from the trim bench at each corner
CORNERS = {
    "tt": (74.9, 0.763, 85.6),
    "ss_1v71_m40": (77.7, 0.911, 94.6),
    "ff_1v89_105": (74.0, 0.667, 89.9),
}


@lru_cache(maxsize=None)
def coefficients():
    """f1,1 into the tank and f2,1 before the sampler, for the raised cosine with one period of excess delay."""
    table, residual = firdac.solve(w0=OMEGA, excess_delay=1)
    if residual > 1e-6 or table[0][0] != 0 or table[1][0] != 0:
        raise ValueError("the FIRDAC solver gave no single-tap table for the 3fs/4 tank")
    return table[0][1], table[1][1]


def tone_frequencies(cycles=CYCLES, count=TONES):
    """Tone k at the centre of the k-th of `count` equal parts of the band, snapped to a bin of the record."""
    if count < 1:
        raise ValueError("at least one tone is needed")
    edge = CENTRE - BAND / 2
    wanted = [edge + (k + 0.5) * BAND / count for k in range(count)]
    return [round(f / FS * cycles) * FS / cycles for f in wanted]


def tone_set(cycles=CYCLES):
    """The eight band tones, then eight tones within 0.2 MHz of fs/4: the centre, on bins at -0.04, -0.08 and
    -0.15 MHz, and half a bin above the bins at +0.02, +0.06, +0.11 and +0.2 MHz. A short record can merge
    near-centre tones, and each frequency is kept once.
    """
    if cycles % 4:
        raise ValueError(f"fs/4 falls on a bin only for a record of a multiple of 4 cycles, got {cycles}")
    width = FS / cycles
    near = [CENTRE]
    for offset in (0.02e6, -0.04e6, 0.06e6, -0.08e6, 0.11e6, -0.15e6, 0.2e6):
        f = CENTRE + round(offset / width) * width
        near.append(f + width / 2 if offset > 0 else f)
    return list(dict.fromkeys(tone_frequencies(cycles, TONES) + near))


# Pair and tank conductance

@dataclass(frozen=True)
class Setting:
    """One loop: working Q (at 0.1 V), aux weight against nominal, pair G drop at 0.1 V in %, f0 error in %."""
    q: float = Q_WORKING
    aux: float = AUX_WEIGHT
    gdrop: float = GDROP_MEASURED
    f0_error: float = 0.0


def conductances(q, gdrop):
    """Normalised (times w0 L) coil loss, pair G at zero amplitude and net G at zero amplitude.

    The pair makes up the difference between the coil's loss and the net conductance of the working Q,
    and its G falls as 1 - k v^2 with k set by the drop at the working swing.
    """
    if not q > 0:
        raise ValueError(f"the working Q must be positive, got {q}")
    if not 0 <= gdrop < 100:
        raise ValueError(f"the pair's G drop must lie in 0 .. 100 %, got {gdrop}")
    coil = 1 / tank.Q_COIL
    pair_working = coil - 1 / q
    pair = pair_working / (1 - gdrop / 100)
    net = coil - pair
    if net < -1e-12:
        raise ValueError(f"a working Q of {q} with a {gdrop} % drop leaves the tank growing at small swing")
    return coil, pair, max(net, 0.0)


def gdrop_for(q, q_small):
    """The pair's G drop at 0.1 V (%) that gives small-signal Q q_small to a tank at working Q q."""
    coil = 1 / tank.Q_COIL
    if not 0 < q <= q_small or not coil > 1 / q:
        raise ValueError(f"no G drop takes working Q {q} to small-signal Q {q_small}")
    return 100 * (1 - (coil - 1 / q) / (coil - 1 / q_small))


def corner_setting(corner):
    q, aux, q_small = CORNERS[corner]
    return Setting(q=q, aux=aux, gdrop=round(gdrop_for(q, q_small), 4))


def q_at(q, gdrop, swing):
    """The tank's Q at a given swing (V differential), for a tank trimmed to working Q q at 0.1 V."""
    coil, pair, _ = conductances(q, gdrop)
    net = coil - pair * (1 - gdrop / 100 * (swing / WORKING_SWING) ** 2)
    return math.inf if net <= 0 else 1 / net


# Exact maps of the tank between sampling instants

def _tank(g, omega):
    inductance = 1 / OMEGA
    capacitance = 1 / (omega ** 2 * inductance)
    a = np.array([[-g / capacitance, -1 / capacitance], [1 / inductance, 0.0]])
    b = np.array([1 / capacitance, 0.0])
    return a, b


def _expm(a, t):
    """exp(a t) of a 2 x 2 matrix for each t, by its closed form."""
    t = np.asarray(t, dtype=float)[..., None, None]
    half = np.trace(a) / 2
    delta = np.sqrt(complex(half * half - np.linalg.det(a)))
    sinh = np.sinh(delta * t) / delta if abs(delta) > 1e-12 else t
    out = np.exp(half * t) * (np.cosh(delta * t) * np.eye(2) + sinh * (a - half * np.eye(2)))
    return out.real


def gates(switch_offset, sample_offset):
    """Start of the window in which decision d[n - lag] steers the DAC, against the sampling instant n, by lag."""
    if not (abs(switch_offset) < 0.5 and abs(sample_offset) < 0.5):
        raise ValueError("the switch and sampling offsets must lie within half a period")
    return {lag: 1.5 - lag + switch_offset - sample_offset for lag in range(4)}


def _pulse_map(a, b, pulse, start, sample_offset):
    """State change at the next sampling instant from the DAC current steered over [start, start + 1].

    The DAC current is the pulse repeated every period with its peaks on the nominal sampling instants,
    so a late switch takes the tail of one lobe and the start of the next.
    """
    low, high = max(0.0, start), min(1.0, start + 1)
    if high <= low:
        return None
    wrap = [k - sample_offset - 0.5 for k in range(-1, 3)]
    edges = sorted({low, high, *[w for w in wrap if low < w < high]})
    total = np.zeros(2)
    for left, right in zip(edges, edges[1:]):
        tau = left + (NODES + 1) * (right - left) / 2
        current = pulse(np.mod(tau + sample_offset + 0.5, 1.0))
        total += (right - left) / 2 * np.einsum("k,k,kij,j->i", WEIGHTS, current, _expm(a, 1 - tau), b)
    return total


def _input_map(a, b, omega_in):
    """Complex state change over one period from a unit current e^(j omega_in t), with t from the period's start."""
    s = 1j * omega_in
    return np.linalg.solve(s * np.eye(2) - a, (np.exp(s) * np.eye(2) - _expm(a, 1.0)) @ b)


def aux_weights(aux, pulse, switch_offset, sample_offset):
    """What each past decision adds at the sampling instant through R_sum, by lag."""
    _, f_aux = coefficients()
    weights = {}
    for lag, start in gates(switch_offset, sample_offset).items():
        if lag and start <= 0 < start + 1:
            weights[lag] = aux * f_aux * float(pulse(np.array([np.mod(sample_offset + 0.5, 1.0)]))[0])
    return weights


def input_current(q, dbfs=INPUT_DBFS, pulse=firdac.raised_cosine):
    """Amplitude of the input current at the carrier for a tone of the given level."""
    f_main, _ = coefficients()
    f0_weight = firdac.ringing_amplitude(pulse, OMEGA) / OMEGA
    return 10 ** (dbfs / 20) * tank.full_scale_current(f0_weight, f_main, q=q)


# Levers against the stuck state, the dead zone and the centre tones

@dataclass(frozen=True)
class Lever:
    """Dither at the comparator (none, lfsr or gauss) of a given rms in u, and a low-pass of the decisions
    subtracted there (weight k in u, pole as a fraction of fs; k 0 is off). With a window of N decisions the
    low-pass is their mean instead, which has its zeros at the multiples of fs / N."""
    dither: str = "none"
    rms: float = 0.0
    taps: tuple = ()
    weights: tuple = ()
    lowpass: float = 0.0
    pole: float = 0.02
    window: int = 0
    breaker: int = 0
    kick: float = 0.0

    def __post_init__(self):
        if self.dither not in ("none", "lfsr", "gauss"):
            raise ValueError(f"no dither of kind {self.dither}")
        if not self.rms >= 0 or not self.lowpass >= 0 or not 0 < self.pole < 0.5:
            raise ValueError("the dither rms and low-pass weight must be zero or positive, the pole within 0 .. fs/2")
        if self.dither == "lfsr":
            dither.rms_per_peak(self.taps, self.weights)
        if self.dither == "none" and self.rms:
            raise ValueError("a dither rms was given with no dither")
        if self.window < 0 or self.breaker < 0 or not self.kick >= 0:
            raise ValueError("the window, the breaker's run and its push must be zero or positive")

    @property
    def peak(self):
        """Peak of the LFSR dither in u (the amplitude A)."""
        return self.rms / dither.rms_per_peak(self.taps, self.weights) if self.dither == "lfsr" else math.nan

    def label(self):
        parts = []
        if self.dither == "lfsr":
            taps = ",".join(map(str, self.taps))
            weights = ",".join(map(str, self.weights))
            parts.append(f"LFSR taps {taps} weights {weights}, {self.rms:g} u rms, {self.peak:.3f} u peak")
        elif self.dither == "gauss":
            parts.append(f"Gaussian dither {self.rms:g} u rms")
        if self.breaker:
            parts.append(f"push of {self.kick:g} u after {self.breaker} equal decisions")
        if self.lowpass and self.window:
            parts.append(f"mean of the last {self.window} decisions, k {self.lowpass:g} u")
        elif self.lowpass:
            parts.append(f"low-pass k {self.lowpass:g} u, pole {self.pole:g} fs")
        return "; ".join(parts) or "no lever"


def _lfsr(rms, taps, weights):
    return Lever("lfsr", rms, taps, weights)


LEVERS = {
    "none": Lever(),
    "lowpass": Lever(lowpass=0.5),
    "gauss0.1": Lever("gauss", 0.1),
    "gauss0.2": Lever("gauss", 0.2),
    "one0.1": _lfsr(0.1, (1,), (1,)),
    "one0.2": _lfsr(0.2, (1,), (1,)),
    "equal0.1": _lfsr(0.1, (1, 3, 5), (1, 1, 1)),
    "equal0.2": _lfsr(0.2, (1, 3, 5), (1, 1, 1)),
    "binary0.1": _lfsr(0.1, (1, 3, 7), (4, 2, 1)),
    "binary0.2": _lfsr(0.2, (1, 3, 7), (4, 2, 1)),
    "strong": Lever("lfsr", 0.1, (1, 3, 7), (4, 2, 1), lowpass=1.0),
    "chosen": Lever("lfsr", 0.3, (1, 3, 7), (4, 2, 1), lowpass=1.0),
}


@dataclass(frozen=True)
class Case:
    """Input level (None is off), comparator offset in u, and the cycles at 0 dBFS before the level from rest."""
    dbfs: float = INPUT_DBFS
    offset: float = 0.0
    burst: int = 0


# The loop

def _lanes(settings, tones, cases, pulse, switch_offset, sample_offset):
    f_main, _ = coefficients()
    gate = gates(switch_offset, sample_offset)
    lanes = []
    for setting in settings:
        _, pair, net = conductances(setting.q, setting.gdrop)
        omega = OMEGA * (1 + setting.f0_error / 100)
        full_scale = input_current(setting.q, 0.0, pulse)
        maps = []
        for g in (net, net + pair * setting.gdrop / 100):
            a, b = _tank(g, omega)
            dac = {lag: _pulse_map(a, b, pulse, start, sample_offset) for lag, start in gate.items()}
            maps.append((_expm(a, 1.0), {lag: f_main * m for lag, m in dac.items() if m is not None}, a, b))
        for case in cases:
            level = 0.0 if case.dbfs is None else 10 ** (case.dbfs / 20)
            for k, f in enumerate(tones):
                omega_in = 2 * math.pi * (FS - f) / FS
                drive = [full_scale * np.exp(1j * omega_in * sample_offset) * _input_map(a, b, omega_in) for _, _, a, b in maps]
                lanes.append(dict(setting=setting, case=case, tone=k, frequency=f, omega_in=omega_in, maps=maps,
                                  drive=drive, level=level, aux=aux_weights(setting.aux, pulse, switch_offset, sample_offset),
                                  omega=omega))
    return lanes


def run(settings, tones, cycles=CYCLES, warmup=WARMUP, dbfs=INPUT_DBFS, offset=0.0, noise=NOISE, seed=SEED,
        switch_offset=0.0, sample_offset=0.0, pulse=firdac.raised_cosine, decisions=None, cases=None, lever=Lever()):
    """Run every setting on every case and tone side by side; return the bitstreams (cycles x lanes) and the tank envelope.

    Without cases there is one, at dbfs and offset from rest. The lever's dither and low-pass act from the
    first cycle of the warm-up, which is the power-up of the LFSR. With decisions (one value a cycle,
    shared by all lanes) the loop is opened: the quantizer is bypassed and the quantizer input is returned
    instead of the bits, for the loop's sampled response.
    """
    settings, tones = list(settings), list(tones)
    cases = [Case(dbfs, offset)] if cases is None else list(cases)
    if not settings:
        raise ValueError("no loop setting was given")
    if not tones:
        raise ValueError("no tone was given")
    if not cases:
        raise ValueError("no case was given")
    for f in tones:
        if not abs(f - CENTRE) < BAND / 2:
            raise ValueError(f"the tone at {f / 1e6:.3f} MHz lies outside the band")
    if cycles < 16 or warmup < 0:
        raise ValueError("a run needs 16 cycles or more and no negative warm-up")
    if any(case.burst < 0 or case.burst > warmup for case in cases):
        raise ValueError("a burst must lie within the warm-up")
    lanes = _lanes(settings, tones, cases, pulse, switch_offset, sample_offset)
    count = len(lanes)

    def column(get):
        return np.array([get(lane) for lane in lanes])

    # maps at zero swing and at the working swing; the pair's G drop moves each linearly between them
    phi = [[column(lambda lane, i=i, j=j, m=m: lane["maps"][m][0][i, j]) for i in range(2) for j in range(2)] for m in (0, 1)]
    p00, p01, p10, p11 = phi[0]
    q00, q01, q10, q11 = [one - zero for one, zero in zip(phi[1], phi[0])]
    dac_lags = sorted({lag for lane in lanes for m in lane["maps"] for lag in m[1]})
    dac = {}
    for lag in dac_lags:
        zero = [column(lambda lane, i=i: lane["maps"][0][1].get(lag, np.zeros(2))[i]) for i in range(2)]
        one = [column(lambda lane, i=i: lane["maps"][1][1].get(lag, np.zeros(2))[i]) for i in range(2)]
        dac[lag] = (zero[0], zero[1], one[0] - zero[0], one[1] - zero[1])
    aux_lags = sorted({lag for lane in lanes for lag in lane["aux"]})
    aux = {lag: column(lambda lane: lane["aux"].get(lag, 0.0)) for lag in aux_lags}
    drive0 = column(lambda lane: lane["drive"][0])
    drive1 = column(lambda lane: lane["drive"][1]) - drive0
    omega_in = column(lambda lane: lane["omega_in"])
    inductive = column(lambda lane: lane["omega"] / OMEGA)
    level = column(lambda lane: lane["level"])
    burst = column(lambda lane: lane["case"].burst)
    bias = column(lambda lane: lane["case"].offset)
    compression = (UNIT / WORKING_SWING) ** 2

    total = warmup + cycles
    if decisions is not None:
        decisions = np.asarray(decisions, dtype=float)
        if decisions.shape != (total,):
            raise ValueError(f"an open loop needs {total} decisions")
    generators = [np.random.default_rng([seed, k]) for k in range(len(tones))]
    tone_of_lane = column(lambda lane: lane["tone"])
    if lever.dither == "lfsr":
        shared = dither.sequence(total, lever.taps, lever.weights, lever.peak)
    elif lever.dither == "gauss":
        # own generators, so that the comparator noise stays the same draw with or without dither
        dither_generators = [np.random.default_rng([seed, k, 1]) for k in range(len(tones))]
    smoothing = 1 - math.exp(-2 * math.pi * lever.pole)

    v, i = np.zeros(count), np.zeros(count)
    lowpassed = np.zeros(count)
    recent = np.zeros((max(lever.window, 1), count))
    run_length, last = np.zeros(count), np.zeros(count)
    history = [np.zeros(count) for _ in range(4)]
    out = np.zeros((cycles, count), dtype=float if decisions is not None else np.int8)
    envelope, peak = np.zeros(count), np.zeros(count)
    block = 1024
    for first in range(0, total, block):
        steps = np.arange(first, min(first + block, total))
        gain = np.where(steps[:, None] < burst[None, :], 1.0, level[None, :])
        rotation = gain * np.exp(1j * np.outer(steps, omega_in))
        in0, in1 = rotation * drive0[:, 0], rotation * drive0[:, 1]
        inc0, inc1 = rotation * drive1[:, 0], rotation * drive1[:, 1]
        in0, in1, inc0, inc1 = in0.real, in1.real, inc0.real, inc1.real
        draws = np.stack([g.standard_normal(len(steps)) for g in generators], axis=1)
        jitter = bias + noise / UNIT * draws[:, tone_of_lane]
        if lever.dither == "lfsr":
            jitter += shared[steps][:, None]
        elif lever.dither == "gauss":
            jitter += lever.rms * np.stack([g.standard_normal(len(steps)) for g in dither_generators], axis=1)[:, tone_of_lane]
        for row, n in enumerate(steps):
            sampled = v.copy()
            for lag in aux_lags:
                sampled += aux[lag] * history[lag - 1]
            if decisions is None:
                push = lever.lowpass * lowpassed
                if lever.breaker:
                    push = push + np.where(run_length >= lever.breaker, lever.kick * last, 0.0)
                decision = np.where(sampled + jitter[row] - push >= 0, 1.0, -1.0)
                run_length = np.where(decision == last, run_length + 1, 1)
                last = decision
            else:
                decision = np.full(count, decisions[n])
            history = [decision] + history[:3]
            if lever.lowpass and lever.window:
                recent[n % lever.window] = decision
                lowpassed = recent.mean(axis=0)
            elif lever.lowpass:
                lowpassed += smoothing * (decision - lowpassed)

            # pair G against the envelope, as a fraction of its drop at the working swing
            square = v * v + (inductive * i) ** 2
            s = square * compression
            v_next = p00 * v + p01 * i + in0[row] + s * (q00 * v + q01 * i + inc0[row])
            i_next = p10 * v + p11 * i + in1[row] + s * (q10 * v + q11 * i + inc1[row])
            for lag in dac_lags:
                d0, d1, c0, c1 = dac[lag]
                steered = history[lag]
                v_next += (d0 + s * c0) * steered
                i_next += (d1 + s * c1) * steered
            if n >= warmup:
                out[n - warmup] = sampled if decisions is not None else decision
                envelope += square
                np.maximum(peak, square, out=peak)
            v, i = v_next, i_next
    volts = UNIT * np.sqrt(envelope / cycles), UNIT * np.sqrt(peak)
    return out, lanes, volts


def impulse_response(q=math.inf, aux=1.0, pulse=firdac.raised_cosine, samples=24, switch_offset=0.0, sample_offset=0.0):
    """Quantizer input at the sampling instants after one decision of +1 at n = 0, input off."""
    decisions = np.zeros(samples)
    decisions[0] = 1.0
    # the input is off, so the tone only fills the lane
    out, _, _ = run([Setting(q=q, aux=aux, gdrop=0.0)], [CENTRE + BAND / 4], cycles=samples, warmup=0, dbfs=None,
                    noise=0.0, pulse=pulse, decisions=decisions, switch_offset=switch_offset, sample_offset=sample_offset)
    return out[:, 0]


def figures(settings, cycles=CYCLES, count=TONES, **options):
    """Tone power (dBFS) and SNDR (dB) of every tone, for each setting, with the tank envelope (V rms, V peak)."""
    tones = tone_frequencies(cycles, count)
    bits, lanes, (rms, peak) = run(settings, tones, cycles=cycles, **options)
    table = {}
    for column, lane in enumerate(lanes):
        row = (lane["frequency"], spectrum.tone_dbfs(bits[:, column], FS, lane["frequency"]),
               spectrum.sndr_db(bits[:, column], FS, lane["frequency"]), rms[column], peak[column])
        table.setdefault(lane["setting"], []).append(row)
    return table


def lowest(rows):
    """The row of the lowest SNDR."""
    rows = list(rows)
    if not rows:
        raise ValueError("no tone to take the lowest of")
    return min(rows, key=lambda row: row[2])


def longest_runs(bits):
    """Longest run of equal decisions in each column of a record (cycles x lanes)."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or len(bits) < 1:
        raise ValueError("longest runs need a record of cycles x lanes")
    runs = []
    for column in bits.T:
        edges = np.flatnonzero(column[1:] != column[:-1])
        bounds = np.concatenate(([-1], edges, [len(column) - 1]))
        runs.append(int(np.max(np.diff(bounds))))
    return np.array(runs)


def sndr_or_none(bits, frequency, dbfs=None):
    """SNDR in dB, None where the record carries no tone at that frequency (a stuck record carries none).

    A record can lock to a short period that leaves nothing in the band but the tone (the centre tone
    without dither does). Its SNDR is infinite if the tone reads within 1 dB of dbfs, and None otherwise.
    """
    bits = np.asarray(bits)
    if len(bits) and np.all(bits == bits[0]):
        return None
    try:
        return spectrum.sndr_db(bits, FS, frequency)
    except ValueError as error:
        if "no tone" in str(error) or "stronger than the tone" in str(error):
            return None
        if "holds no noise" in str(error) and dbfs is not None:
            return math.inf if abs(spectrum.tone_dbfs(bits, FS, frequency) - dbfs) <= 1 else None
        raise


def worst(values):
    """Lowest SNDR of a group, None (no tone) if any member carries none."""
    values = list(values)
    return None if any(v is None for v in values) else min(values)


def small_inputs(setting, lever, levels=LEVELS, offsets_mv=OFFSETS_MV, bursts=(0, BURST), cycles=LEVEL_CYCLES,
                 **options):
    """Longest run after warm-up and lowest tone (dB or None) over the tone set, by (level, burst, offset in mV)."""
    tones = tone_set(cycles)
    cases = {(dbfs, burst, mv): Case(dbfs, mv * 1e-3 / UNIT, burst) for dbfs in levels for burst in bursts for mv in offsets_mv}
    bits, lanes, _ = run([setting], tones, cycles=cycles, cases=list(cases.values()), lever=lever, **options)
    runs = longest_runs(bits)
    by_case = {}
    for column, lane in enumerate(lanes):
        entry = by_case.setdefault(lane["case"], dict(run=0, sndr=[], tones={}))
        sndr = sndr_or_none(bits[:, column], lane["frequency"], lane["case"].dbfs)
        entry["run"] = max(entry["run"], int(runs[column]))
        entry["sndr"].append(sndr)
        entry["tones"][lane["frequency"]] = sndr
    return {key: dict(run=by_case[case]["run"], lowest=worst(by_case[case]["sndr"]), tones=by_case[case]["tones"])
            for key, case in cases.items()}


def _worst_tone(entries):
    """Lowest tone over several entries of small_inputs, with its frequency and key (None for no tone)."""
    rows = [(sndr, f, key) for key, entry in entries.items() for f, sndr in entry["tones"].items()]
    missing = [row for row in rows if row[0] is None]
    return missing[0] if missing else min(rows, key=lambda row: row[0])


# Q window and Q step

def q_window(q_target, gdrop, step=Q_STEP_LIMIT):
    """Small-signal Q at the highest trimmed working Q and full-scale Q at the lowest, half a step either side."""
    high, low = q_target * (1 + step / 2), q_target * (1 - step / 2)
    return q_at(high, gdrop, 0.0), high, low, q_at(low, gdrop, FULL_SCALE_SWING)


def q_step(q_target, gdrop, limit=Q_STEP_LIMIT, spread=PAIR_SPREAD):
    """Largest step of the pair's G that moves the working Q by under `limit`, in uS and against the pair's G.

    A step that lowers the net conductance raises Q by net / (net - step), the tighter of the two
    directions. The step follows the pair's current, so at the typical corner it must be smaller by the
    current's rise at the fast corner.
    """
    w0l = tank.w0() * tank.L_COIL
    _, pair, _ = conductances(q_target, gdrop)
    net = 1 / q_target
    worst = net * (1 - 1 / (1 + limit))
    pair_working = pair * (1 - gdrop / 100)
    return dict(net_us=net / w0l * 1e6, pair_us=pair_working / w0l * 1e6, step_us=worst / w0l * 1e6,
                step_fraction=worst / pair_working, typical_us=worst / (1 + spread) / w0l * 1e6,
                typical_fraction=worst / (1 + spread) / pair_working)


# Command line

def _print_tones(setting, rows):
    print(f"Q {setting.q:g} working, aux {setting.aux:g}, pair G drop {setting.gdrop:g} % at 0.1 V, f0 error {setting.f0_error:g} %")
    for frequency, dbfs, sndr, rms, peak in rows:
        print(f"  tone {frequency / 1e6:9.4f} MHz  {dbfs:6.2f} dBFS  SNDR {sndr:5.1f} dB  tank {rms:.3f} V rms {peak:.3f} V peak")
    frequency, _, sndr, _, _ = lowest(rows)
    print(f"  lowest {sndr:.1f} dB at {frequency / 1e6:.4f} MHz")


def sweep(q_grid=Q_GRID, aux_grid=AUX_GRID, gdrop=GDROP_MEASURED, f0_error=0.0, cycles=CYCLES, **options):
    """Lowest tone at each Q and aux weight, and at that aux weight moved by the corner spread."""
    corners = (1 - AUX_SPREAD, 1.0, 1 + AUX_SPREAD)
    settings = {(q, a, c): Setting(q=q, aux=round(a * c, 6), gdrop=gdrop, f0_error=f0_error)
                for q in q_grid for a in aux_grid for c in corners}
    table = figures(list(dict.fromkeys(settings.values())), cycles=cycles, **options)
    return {key: lowest(table[setting])[2] for key, setting in settings.items()}


def _print_sweep(q_grid, aux_grid, result, gdrop):
    corners = (1 - AUX_SPREAD, 1.0, 1 + AUX_SPREAD)
    header = "  ".join(f"{a:>5g}" for a in aux_grid)
    print(f"lowest tone (dB), pair G drop {gdrop:g} % at 0.1 V; columns are the aux weight")
    print(f"  Q     {header}")
    for q in q_grid:
        print(f"  {q:<5g} " + "  ".join(f"{result[q, a, 1.0]:5.1f}" for a in aux_grid))
    print(f"lowest tone (dB) over aux x {corners[0]:g}, x 1, x {corners[2]:g}")
    print(f"  Q     {header}")
    for q in q_grid:
        print(f"  {q:<5g} " + "  ".join(f"{min(result[q, a, c] for c in corners):5.1f}" for a in aux_grid))
    print("Q window at half a 5 % trim step either side: small-signal Q (highest), full-scale Q (lowest)")
    for q in q_grid:
        cells = []
        for drop in (GDROP_MEASURED, GDROP_GOAL):
            small, _, _, full = q_window(q, drop)
            inside = Q_RANGE[0] <= full and small <= Q_RANGE[1]
            cells.append(f"drop {drop:g} %: {small:6.1f} {full:5.1f} {'inside' if inside else 'outside'}")
        print(f"  {q:<5g} " + "   ".join(cells))


def _mv(mv):
    return f"{mv:+g} mV" if mv else "0 mV"


def _db(value):
    if value is None:
        return "no tone"
    return "clean" if value == math.inf else f"{value:.1f}"


def _print_small_inputs(corner, setting, lever, point_cycles, level_cycles, sweep_levels, offsets_mv=OFFSETS_MV, **options):
    q_small = q_at(setting.q, setting.gdrop, 0.0)
    print(f"{corner}: working Q {setting.q:g}, aux {setting.aux:g}, pair G drop {setting.gdrop:g} % at 0.1 V "
          f"(small-signal Q {q_small:.1f}); {lever.label()}")
    points = small_inputs(setting, lever, levels=(INPUT_DBFS, WEAK_DBFS), bursts=(0,), cycles=point_cycles,
                          offsets_mv=offsets_mv, **options)
    for dbfs in (INPUT_DBFS, WEAK_DBFS):
        entries = {key: entry for key, entry in points.items() if key[0] == dbfs}
        sndr, frequency, key = _worst_tone(entries)
        unit = " dB" if sndr is not None and sndr != math.inf else ""
        by_offset = ", ".join(f"{_mv(mv)} {_db(entries[dbfs, 0, mv]['lowest'])}" for mv in offsets_mv)
        longest = max(entry["run"] for entry in entries.values())
        print(f"  {dbfs:g} dBFS, {point_cycles} cycles, {len(tone_set(point_cycles))} tones: lowest {_db(sndr)}{unit} "
              f"at {frequency / 1e6:.4f} MHz, {_mv(key[2])} (by offset: {by_offset}), longest run {longest}")
    if not sweep_levels:
        return
    table = small_inputs(setting, lever, cycles=level_cycles, offsets_mv=offsets_mv, **options)
    columns = [(burst, mv) for burst in (0, BURST) for mv in offsets_mv]
    print(f"  levels, {level_cycles} cycles, {len(tone_set(level_cycles))} tones: longest run / lowest tone (dB), "
          f"from rest and after {BURST} cycles at 0 dBFS")
    print("  dBFS  " + "".join(f"{('rest' if not burst else 'burst') + ' ' + _mv(mv):>18}" for burst, mv in columns))
    for dbfs in LEVELS:
        cells = [f"{table[dbfs, burst, mv]['run']:>5d} / {_db(table[dbfs, burst, mv]['lowest']):>8}" for burst, mv in columns]
        print(f"  {dbfs:>4d}  " + "".join(f"{cell:>18}" for cell in cells))
    longest = max(table.values(), key=lambda entry: entry["run"])["run"]
    where = [key for key, entry in table.items() if entry["run"] == longest][0]
    print(f"  longest run {longest} at {where[0]} dBFS{' after the burst' if where[1] else ''}, {_mv(where[2])}; "
          f"{'within' if longest <= RUN_LIMIT else 'over'} {RUN_LIMIT}")


def _lever_from(args):
    if args.dither == "none" and not args.lowpass and not args.breaker:
        return None
    taps = tuple(int(t) for t in args.taps.split(",")) if args.taps else ()
    weights = tuple(int(w) for w in args.weights.split(",")) if args.weights else ()
    return Lever(args.dither, args.dither_rms, taps, weights, args.lowpass, args.pole, args.window, args.breaker, args.kick)


def _offsets(text):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of offsets: {text}") from None
    if not values:
        raise argparse.ArgumentTypeError("no offset given")
    return values


def _grid(text):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None
    if not values or any(not value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"a grid needs positive values: {text}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keiband.idealloop", description="ideal loop of the keiband modulator")
    parser.add_argument("--q", type=float, default=Q_WORKING, help="working Q at 0.1 V")
    parser.add_argument("--aux", type=float, default=AUX_WEIGHT, help="aux weight against nominal")
    parser.add_argument("--gdrop", type=float, default=GDROP_MEASURED, help="pair G drop at 0.1 V, %%")
    parser.add_argument("--f0-error", type=float, default=0.0, help="tank frequency error, %%")
    parser.add_argument("--switch-offset", type=float, default=0.0, help="switch instant after the current's zero, periods")
    parser.add_argument("--sample-offset", type=float, default=0.0, help="sampling instant after the current's peak, periods")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="comparator offset, mV")
    parser.add_argument("--noise-mv", type=float, default=NOISE * 1e3, help="comparator noise, mV rms")
    parser.add_argument("--dbfs", type=float, default=INPUT_DBFS, help="input level")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--tones", type=int, default=TONES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--sweep", action="store_true", help="lowest tone over the Q and aux weight grid")
    parser.add_argument("--q-grid", type=_grid, default=Q_GRID, help="working Q values of the sweep, comma separated")
    parser.add_argument("--aux-grid", type=_grid, default=AUX_GRID, help="aux weights of the sweep, comma separated")
    parser.add_argument("--corners", action="store_true", help="also run the aux weight moved by its corner spread")
    parser.add_argument("--qstep", action="store_true", help="Q window and trim step at --q")
    parser.add_argument("--small-inputs", action="store_true",
                        help="at each corner setting and lever: -6 and -40 dBFS on the tone set, and the level sweep")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="corner setting (default all)")
    parser.add_argument("--corner-q", type=float, help="working Q instead of the corner's, with the corner's G drop")
    parser.add_argument("--lever", default="", help=f"lever names, comma separated: {', '.join(LEVERS)}")
    parser.add_argument("--dither", choices=("none", "lfsr", "gauss"), default="none", help="a lever of its own: dither kind")
    parser.add_argument("--dither-rms", type=float, default=0.0, help="dither rms, u")
    parser.add_argument("--taps", default="", help="LFSR stages summed, comma separated")
    parser.add_argument("--weights", default="", help="resistor weights of the taps, comma separated")
    parser.add_argument("--lowpass", type=float, default=0.0, help="low-pass of the decisions against the comparator, u")
    parser.add_argument("--pole", type=float, default=0.02, help="pole of that low-pass, fs")
    parser.add_argument("--window", type=int, default=0, help="low-pass as the mean of this many decisions")
    parser.add_argument("--breaker", type=int, default=0, help="after this many equal decisions, push against them")
    parser.add_argument("--kick", type=float, default=0.0, help="that push, u")
    parser.add_argument("--offsets-mv", type=_offsets, default=OFFSETS_MV, help="comparator offsets of --small-inputs, mV")
    parser.add_argument("--point-cycles", type=int, default=CYCLES, help="record of the -6 and -40 dBFS points")
    parser.add_argument("--level-cycles", type=int, default=LEVEL_CYCLES, help="record of the level sweep")
    parser.add_argument("--no-levels", action="store_true", help="only the -6 and -40 dBFS points")
    args = parser.parse_args(argv)
    try:
        if args.small_inputs:
            levers = [LEVERS[name] if name in LEVERS else None for name in args.lever.split(",") if name]
            if None in levers:
                raise ValueError(f"no lever named in {args.lever}; the levers are {', '.join(LEVERS)}")
            own = _lever_from(args)
            levers += [own] if own else []
            for corner in args.corner or CORNERS:
                setting = corner_setting(corner)
                if args.corner_q:
                    setting = Setting(q=args.corner_q, aux=setting.aux, gdrop=setting.gdrop)
                for lever in levers or [Lever()]:
                    _print_small_inputs(corner, setting, lever, args.point_cycles, args.level_cycles, not args.no_levels,
                                        offsets_mv=args.offsets_mv, noise=args.noise_mv * 1e-3, seed=args.seed)
                    sys.stdout.flush()
            return 0
        options = dict(offset=args.offset_mv * 1e-3 / UNIT, noise=args.noise_mv * 1e-3, seed=args.seed,
                       switch_offset=args.switch_offset, sample_offset=args.sample_offset, dbfs=args.dbfs)
        if args.sweep:
            result = sweep(args.q_grid, args.aux_grid, gdrop=args.gdrop, f0_error=args.f0_error, cycles=args.cycles,
                           count=args.tones, **options)
            _print_sweep(args.q_grid, args.aux_grid, result, args.gdrop)
        elif args.qstep:
            for drop in (GDROP_MEASURED, GDROP_GOAL):
                small, high, low, full = q_window(args.q, drop)
                print(f"Q target {args.q:g}, drop {drop:g} %: working Q {low:.1f} .. {high:.1f}, "
                      f"small-signal Q up to {small:.1f}, full-scale Q down to {full:.1f}")
                step = q_step(args.q, drop)
                print(f"  net G {step['net_us']:.1f} uS, pair G {step['pair_us']:.0f} uS at 0.1 V; "
                      f"Q step under {Q_STEP_LIMIT:.0%} needs a step under {step['step_us']:.2f} uS "
                      f"({step['step_fraction']:.2%} of the pair's G) at the fast corner, "
                      f"{step['typical_us']:.2f} uS ({step['typical_fraction']:.2%}) at tt")
        else:
            spread = (1 - AUX_SPREAD, 1.0, 1 + AUX_SPREAD) if args.corners else (1.0,)
            settings = [Setting(q=args.q, aux=round(args.aux * c, 6), gdrop=args.gdrop, f0_error=args.f0_error) for c in spread]
            table = figures(settings, cycles=args.cycles, count=args.tones, **options)
            for setting in settings:
                _print_tones(setting, table[setting])
    except ValueError as error:
        print(f"idealloop: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
