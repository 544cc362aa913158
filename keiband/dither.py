"""Comparator dither from a 17-stage Fibonacci LFSR (x^17 + x^14 + 1), as the transistors can make it."""

import numpy as np

STAGES = 17
FEEDBACK = (17, 14)
PERIOD = 2 ** STAGES - 1
RESET = (1,) * STAGES  # every stage at logic 1 after power-up


def stages(cycles):
    """Stage outputs (+1 for logic 1, -1 for logic 0) at sampling instants 0 .. cycles - 1, stage k in column k - 1.

    Row 0 is the reset state. The register shifts once a period: stage 1 takes stage 17 XOR stage 14 and
    stage k takes stage k - 1.
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"the LFSR needs a whole number of cycles, got {cycles}")

    # bits[j] is stage 1 at instant j - 16, so stage k at instant n is bits[n - k + 17]
    bits = np.zeros(cycles + STAGES, dtype=np.int8)
    bits[:STAGES] = RESET[::-1]
    long_tap, short_tap = FEEDBACK
    for first in range(STAGES, len(bits), short_tap):
        last = min(first + short_tap, len(bits))
        bits[first:last] = bits[first - long_tap:last - long_tap] ^ bits[first - short_tap:last - short_tap]

    index = np.arange(cycles)[:, None] - np.arange(1, STAGES + 1)[None, :] + STAGES
    return (2 * bits[index] - 1).astype(np.int8)


def _check(taps, weights):
    taps, weights = tuple(taps), tuple(weights)
    if not taps or len(taps) != len(weights):
        raise ValueError("the dither needs one weight for each tap, and at least one tap")
    if len(set(taps)) != len(taps) or any(not isinstance(t, (int, np.integer)) or not 1 <= t <= STAGES for t in taps):
        raise ValueError(f"taps must be distinct stages 1 .. {STAGES}, got {taps}")
    if any(not isinstance(w, (int, np.integer)) or w < 1 for w in weights):
        raise ValueError(f"weights must be positive whole numbers (resistor ratios), got {weights}")
    return taps, np.array(weights, dtype=float) / sum(weights)


def rms_per_peak(taps, weights):
    """Dither rms against its peak, for stages that are uncorrelated (true of the sequence to within 1/PERIOD)."""
    _, share = _check(taps, weights)
    return float(np.sqrt(np.sum(share ** 2)))


def sequence(cycles, taps, weights, amplitude):
    """dither[n] = amplitude x sum of w_k b_k[n] with the weights scaled to sum to 1, from the reset state."""
    taps, share = _check(taps, weights)
    if not amplitude >= 0:
        raise ValueError(f"the dither amplitude must be zero or positive, got {amplitude}")
    outputs = stages(cycles)
    return amplitude * (outputs[:, [t - 1 for t in taps]] @ share)
