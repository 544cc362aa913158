"""Trim bench: f, Q and p searches, f again, then a ring-down at working amplitude with the DAC switching 1010."""

import sys

from . import ngspice, searches
from .tank import F0


def main():
    codes, found = searches.trimmed(log=lambda line: print(line, file=sys.stderr))
    ring = searches.ring(codes, F0 * (1 + codes["f0_error_pct"] / 100))
    ngspice.report({
        "f0_error_pct": codes["f0_error_pct"], "f0_untrimmed_pct": codes["f0_untrimmed_pct"],
        "q_loaded": ring["q_loaded"], "q_small": ring["q_small"], "q_fullscale": ring["q_fullscale"],
        "decay_db": ring["decay_db"], "align_ps": found["offset"] * 1e12,
        "f_code": codes["f_code"], "q_code": codes["q_code"], "p_code": codes["p_code"],
        "q_ac": codes["q_ac"], "f_span_mhz": codes["f_span_mhz"], "f_step_pct": codes["f_step_pct"],
        "ring_error_pct": (ring["f_ring"] / F0 - 1) * 100, "ring_start_v": ring["ring_start_v"],
        "p_span_ps": (found["delays"][15] - found["delays"][0]) * 1e12,
        # one Q step at the chosen code, scaled from the AC sweep to the working Q
        "q_step_pct": 100 * codes["q_step_ac"] * ring["q_loaded"] / codes["q_ac"],
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
