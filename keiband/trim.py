"""Trim searches over tables of simulated figures, one entry for each code."""

import math


def _table(figures, bits):
    if len(figures) != 2 ** bits:
        raise ValueError(f"a {bits}-bit search needs {2 ** bits} codes, got {len(figures)}")
    return figures


def _check_codes(table, bits):
    if not table or any(code not in range(2 ** bits) for code in table):
        raise ValueError(f"codes must lie in 0 .. {2 ** bits - 1}")
    return dict(sorted(table.items()))


def frequency_code(f0_by_code, target, bits=6):
    """The code whose tank frequency is nearest the target. More code is more capacitance, so f0 falls.

    f0_by_code maps each simulated code to its frequency; the codes either side of the answer must be
    among them, so that the answer is checked against its neighbours.
    """
    table = _check_codes(f0_by_code, bits)
    if any(f is None or not math.isfinite(f) for f in table.values()):
        raise ValueError("a code has no resonance")
    codes = list(table)
    if len(codes) > 1 and table[codes[0]] < table[codes[-1]]:
        raise ValueError("the tank frequency rises with the code, so the bank is wired backwards")
    code = min(codes, key=lambda c: abs(table[c] - target))
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < 2 ** bits and neighbour not in table:
            raise ValueError(f"code {neighbour} beside the answer {code} was not simulated")
    steps = [(table[a] - table[b]) / (b - a) for a, b in zip(codes, codes[1:]) if b == a + 1]
    return code, (table[code] - target) / target, max(steps) if steps else None


def bracket(values_by_code, target, falling=True):
    """The two simulated codes whose values enclose the target, for a finer look between them."""
    table = sorted(values_by_code.items())
    for (low, a), (high, b) in zip(table, table[1:]):
        if min(a, b) <= target <= max(a, b):
            return low, high
    ends = table[0] if (table[0][1] < target) == falling else table[-1]
    return ends[0], ends[0]


Q_BITS = 7  # q_trim[6:0]


def q_guess(low, high, target):
    """The code between two simulated codes where the Q reaches the target, from (code, re_z, q) of each.

    The net conductance, and so 1/Q with the sign of Re Z(f0), is close to linear in the pair's tail
    code, so it is interpolated linearly; the answer is only a guess for the fine sweep around it.
    """
    (c0, re0, q0), (c1, re1, q1) = low, high
    g0, g1, g = math.copysign(1 / q0, re0), math.copysign(1 / q1, re1), 1 / target
    if c1 == c0 or g0 == g1:
        return c0
    return round(min(max(c0 + (g0 - g) / (g0 - g1) * (c1 - c0), c0), c1))


def q_range_check(code, q, target, bits=Q_BITS):
    """An answer on the first code with the Q still above the target, or on the last code with it still
    below, lies beyond the trim range, so it fails rather than being taken."""
    if code == 0 and q > target:
        raise ValueError(f"the Q search ends on code 0 with Q {q:.1f} above the target {target:.1f}: "
                         "the q_trim range ends short of it")
    if code == 2 ** bits - 1 and q < target:
        raise ValueError(f"the Q search ends on code {code} with Q {q:.1f} under the target {target:.1f}: "
                         "the q_trim range ends short of it")


def q_code(points_by_code, target=50.0, bits=Q_BITS):
    """Climb from code 0 and take the code nearest the target Q, refusing negative Re Z(f0).

    Each entry is (re_z_at_f0, q), for the simulated codes in rising order. Past zero net conductance an
    AC sweep still shows a resonance of a believable |Q|, so any code whose Re Z(f0) is negative ends the
    climb, and so does any code whose Q falls again (the far side of the pole). The code is confirmed
    later by a ring-down.
    """
    table = _check_codes(points_by_code, bits)
    best, previous = None, 0.0
    for code, (re_z, q) in table.items():
        if re_z is None or q is None or not (math.isfinite(re_z) and math.isfinite(q)):
            raise ValueError(f"code {code} has no resonance")
        if re_z <= 0 or q < previous:
            break
        if best is None or abs(q - target) < abs(table[best][1] - target):
            best = code
        previous = q
    if best is None:
        raise ValueError("code 0 already has a negative resistance at f0")
    return best, table[best][1]


def climb_stop(points_by_code, target=50.0):
    """The last code of a coarse climb that is still below the target Q and on the near side of the pole."""
    last = None
    for code, (re_z, q) in sorted(points_by_code.items()):
        if re_z <= 0 or (last is not None and q < points_by_code[last][1]):
            break
        last = code
        if q >= target:
            break
    if last is None:
        raise ValueError("code 0 already has a negative resistance at f0")
    return last


def alignment_code(offset_by_code, bits=4):
    """The delay code that brings the DAC peak nearest the sampling instant (offsets in seconds).

    An answer on the first or last code may lie beyond the range, so it fails rather than being taken.
    """
    table = _table(offset_by_code, bits)
    code = min(range(len(table)), key=lambda c: abs(table[c]))
    if code in (0, len(table) - 1):
        raise ValueError(f"the alignment search ended on code {code}, at the end of the delay range")
    return code, table[code]
