"""Ideal loop of the modulator in numpy, which settles the working Q target and the aux weight."""

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import firdac, spectrum, tank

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


# The loop

def _lanes(settings, tones, dbfs, pulse, switch_offset, sample_offset):
    f_main, _ = coefficients()
    gate = gates(switch_offset, sample_offset)
    lanes = []
    for setting in settings:
        _, pair, net = conductances(setting.q, setting.gdrop)
        omega = OMEGA * (1 + setting.f0_error / 100)
        amplitude = 0.0 if dbfs is None else input_current(setting.q, dbfs, pulse)
        maps = []
        for g in (net, net + pair * setting.gdrop / 100):
            a, b = _tank(g, omega)
            dac = {lag: _pulse_map(a, b, pulse, start, sample_offset) for lag, start in gate.items()}
            maps.append((_expm(a, 1.0), {lag: f_main * m for lag, m in dac.items() if m is not None}, a, b))
        for k, f in enumerate(tones):
            omega_in = 2 * math.pi * (FS - f) / FS
            drive = [amplitude * np.exp(1j * omega_in * sample_offset) * _input_map(a, b, omega_in) if amplitude else np.zeros(2, complex)
                     for _, _, a, b in maps]
            lanes.append(dict(setting=setting, tone=k, frequency=f, omega_in=omega_in, maps=maps, drive=drive,
                              aux=aux_weights(setting.aux, pulse, switch_offset, sample_offset), omega=omega))
    return lanes


def run(settings, tones, cycles=CYCLES, warmup=WARMUP, dbfs=INPUT_DBFS, offset=0.0, noise=NOISE, seed=SEED,
        switch_offset=0.0, sample_offset=0.0, pulse=firdac.raised_cosine, decisions=None):
    """Run every setting on every tone side by side; return the bitstreams (cycles x lanes) and the tank envelope.

    With decisions (one value a cycle, shared by all lanes) the loop is opened: the quantizer is bypassed
    and the quantizer input is returned instead of the bits, for the loop's sampled response.
    """
    settings, tones = list(settings), list(tones)
    if not settings:
        raise ValueError("no loop setting was given")
    if not tones:
        raise ValueError("no tone was given")
    for f in tones:
        if not abs(f - CENTRE) < BAND / 2:
            raise ValueError(f"the tone at {f / 1e6:.3f} MHz lies outside the band")
    if cycles < 16 or warmup < 0:
        raise ValueError("a run needs 16 cycles or more and no negative warm-up")
    lanes = _lanes(settings, tones, dbfs, pulse, switch_offset, sample_offset)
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
    compression = (UNIT / WORKING_SWING) ** 2

    total = warmup + cycles
    if decisions is not None:
        decisions = np.asarray(decisions, dtype=float)
        if decisions.shape != (total,):
            raise ValueError(f"an open loop needs {total} decisions")
    generators = [np.random.default_rng([seed, k]) for k in range(len(tones))]
    tone_of_lane = column(lambda lane: lane["tone"])

    v, i = np.zeros(count), np.zeros(count)
    history = [np.zeros(count) for _ in range(4)]
    out = np.zeros((cycles, count), dtype=float if decisions is not None else np.int8)
    envelope, peak = np.zeros(count), np.zeros(count)
    block = 1024
    for first in range(0, total, block):
        steps = np.arange(first, min(first + block, total))
        rotation = np.exp(1j * np.outer(steps, omega_in))
        in0, in1 = rotation * drive0[:, 0], rotation * drive0[:, 1]
        inc0, inc1 = rotation * drive1[:, 0], rotation * drive1[:, 1]
        in0, in1, inc0, inc1 = in0.real, in1.real, inc0.real, inc1.real
        draws = np.stack([g.standard_normal(len(steps)) for g in generators], axis=1)
        jitter = offset + noise / UNIT * draws[:, tone_of_lane]
        for row, n in enumerate(steps):
            sampled = v.copy()
            for lag in aux_lags:
                sampled += aux[lag] * history[lag - 1]
            if decisions is None:
                decision = np.where(sampled + jitter[row] >= 0, 1.0, -1.0)
            else:
                decision = np.full(count, decisions[n])
            history = [decision] + history[:3]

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
    args = parser.parse_args(argv)
    try:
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
