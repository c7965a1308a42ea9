#!/usr/bin/env python3
# Overload watch against valid inputs
"""Runs the sampled loop with the overload watch of the logic on the inputs that give
the longest end-code runs at -3 dBFS (from rest at the crest of a slow tone, and slow
and fast tones at both phases) and prints how often the watch would reset the loop."""

import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import Loop, simulate  # noqa: E402

BAND = 1 / 32
LENGTH = 8192


def cases():
    amplitude = 10 ** (-3 / 20)
    yield "rest at the crest", np.full(2 * 2048, amplitude)
    half = np.arange(2 * LENGTH) / 2 + 0.25
    for f_target in (BAND / 200, BAND / 40, BAND / 3, BAND * 0.9):
        k = int(round(f_target * LENGTH)) | 1
        for phase in (0.0, np.pi / 2):
            yield f"tone {k}/{LENGTH} phase {phase:.2f}", amplitude * np.sin(2 * np.pi * k / LENGTH * half + phase)


def main():
    coefficients = tomllib.loads(Path("design/coefficients.toml").read_text())
    loop = Loop(**coefficients["loop"])
    count = int(coefficients["figures"]["watch_count"])
    resets = 0
    longest = 0
    for name, u in cases():
        _, y, _, run = simulate(loop, u, watch_count=count)
        if not np.all(np.isfinite(y)):
            sys.exit(f"watch_case: the loop ran away for {name}")
        print(f"watch_case: {name}: longest end-code run {run}, resets {simulate.resets}", flush=True)
        resets += simulate.resets
        longest = max(longest, run)
    print(f"watch_count = {count}")
    print(f"longest_end_run = {longest}")
    print(f"valid_input_resets = {resets}")


if __name__ == "__main__":
    main()
