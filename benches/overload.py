#!/usr/bin/env python3
# Overload recovery of the loop
"""Drives the loop with a +6 dBFS DC burst of either sign after a quiet start and then
with a -6 dBFS in-band tone, and prints the recovery of the worse sign and how often
the overload watch reset INT2 and the S/H."""

import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from loop import Loop, simulate  # noqa: E402
from measure.recovery import recovery, worst  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

QUIET = 32
BURST = 50
BURST_LEVEL = 2.0
TONE_LEVEL = 0.5
TONE_FREQ = 5 / 512
AFTER = 512


def stimulus(sign):
    """Input at the two half periods of each cycle, in full-scale units."""
    cycles = QUIET + BURST + AFTER
    u = np.zeros(2 * cycles)
    u[2 * QUIET:2 * (QUIET + BURST)] = sign * BURST_LEVEL
    tone_time = np.arange(2 * AFTER) / 2 + 0.25
    u[2 * (QUIET + BURST):] = TONE_LEVEL * np.sin(2 * np.pi * TONE_FREQ * tone_time)
    return u


def run_sampled_loop(u):
    """Codes and watch resets of the sampled loop of the design."""
    coefficients = tomllib.loads((ROOT / "design/coefficients.toml").read_text())
    loop = Loop(**coefficients["loop"])
    count = int(coefficients["figures"]["watch_count"])
    codes, y, _, _ = simulate(loop, u, watch_count=count)
    if not np.all(np.isfinite(y)):
        raise MeasurementError("the loop ran away")
    return codes, simulate.resets


def main():
    print("overload: sampled loop of the design (no corner)", flush=True)
    results = []
    for sign in (1, -1):
        u = stimulus(sign)
        codes, resets = run_sampled_loop(u)
        result = recovery(codes, u[0::2], TONE_FREQ, TONE_LEVEL)
        result["watch_resets"] = resets
        results.append(result)
        print(f"overload: {sign * BURST_LEVEL:+.1f} of full scale for {BURST} cycles: back after "
              f"{result['recovery_cycles']} cycles, {resets} watch resets, in-band error peak "
              f"{result['peak_error_pct']:.1f} %, tone at {result['tone_gain_db']:+.2f} dB", flush=True)
    chosen = worst(results)
    print(f"recovery_cycles = {chosen['recovery_cycles']}")
    print(f"watch_resets = {chosen['watch_resets']}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as err:
        sys.exit(f"overload: error: {err}")
