"""Power-up times of the analog front, read from the powerup deck's waveforms.

Each node is averaged over windows of two clock periods, which removes the DAC sine's ripple, and has
settled once every later window lies within its band of the final value (the mean of the last 100 ns).
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import stimulus

NODES = {"lct": 0.010, "vcn": 0.005, "vcp": 0.005, "vgn": 0.005, "vgp": 0.005, "ibias_gm": 0.005, "ibias_q": 0.005, "qg1": 0.005}
GROUPS = {"t_cm_ns": ["lct"], "t_dac_ns": ["vcn", "vcp", "vgn", "vgp"], "t_bias_ns": ["ibias_gm", "ibias_q"], "t_pair_ns": ["qg1"]}


def settle_time(t, v, band, window):
    edges = np.arange(t[0], t[-1] - window, window)
    means = np.array([np.mean(v[(t >= a) & (t < a + window)]) for a in edges])
    final = np.mean(v[t >= t[-1] - 100e-9])
    outside = np.flatnonzero(np.abs(means - final) > band)
    return 0.0 if not len(outside) else edges[outside[-1]] + window


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerup.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(NODES) or len(data) < 100:
        raise ValueError(f"{path} does not hold the {len(NODES)} waveforms of the powerup deck")
    t = data[:, 0]
    times = {name: settle_time(t, data[:, 2 * n + 1], band, 2 * stimulus.PERIOD) for n, (name, band) in enumerate(NODES.items())}
    figures = {group: max(times[name] for name in names) * 1e9 for group, names in GROUPS.items()}
    figures["t_powerup_ns"] = max(figures.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"powerup post failed: {error}", file=sys.stderr)
        sys.exit(1)
