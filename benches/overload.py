#!/usr/bin/env python3
# Overload recovery of the model
"""Takes the model's parameters from block simulations at the sign-off corner, drives
the model with a +6 dBFS DC burst of either sign after a quiet start and then with a
-6 dBFS in-band tone, and prints the recovery of the worse sign and how often the
overload watch reset INT2 and the S/H in that run."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.recovery import recovery, worst  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

QUIET = 32
BURST = 50
BURST_LEVEL = 2.0
TONE_LEVEL = 0.5
TONE_CYCLES = 5 / 512
AFTER = 1536
SEED = 20261220
NO_WATCH = 1 << 30


def stimulus(sign):
    """Model stimulus and the input at each sampling instant, in full scale."""
    start = QUIET + BURST
    phase = -2 * math.pi * TONE_CYCLES * start
    parts = [model_run.dc(sign * BURST_LEVEL, QUIET, start),
             model_run.sine(TONE_LEVEL, TONE_CYCLES / model_run.PERIOD, phase, start)]
    n = np.arange(start + AFTER)
    u = np.where(n >= start, TONE_LEVEL * np.sin(2 * np.pi * TONE_CYCLES * n + phase), 0.0)
    u[QUIET:start] = sign * BURST_LEVEL
    return parts, u


def resets(watch):
    """Watch resets in a record: rising edges of the watch flag."""
    watch = np.asarray(watch, dtype=int)
    return int(np.sum(np.diff(np.concatenate([[0], watch])) == 1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/overload")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    print(f"overload: model parameters at {corner}", flush=True)
    params = model_params.extract(folder=folder / "params")
    start = os.times()

    results = []
    for sign in (1, -1):
        parts, u = stimulus(sign)
        record = model_run.simulate(params, parts, len(u), SEED, folder=folder / "model")
        result = recovery(record["code"], u, TONE_CYCLES, TONE_LEVEL)
        result["watch_resets"] = resets(record["watch"])
        results.append(result)
        print(f"overload: {sign * BURST_LEVEL:+.1f} of full scale for {BURST} cycles: back after "
              f"{result['recovery_cycles']} cycles with {result['watch_resets']} watch resets, "
              f"in-band error peak {result['peak_error_pct']:.1f} %, tone at "
              f"{result['tone_gain_db']:+.2f} dB, x1 peak {np.max(np.abs(record['x1'])):.2f} V, "
              f"y peak {np.max(np.abs(record['y'])):.2f} V", flush=True)

        # Run the positive burst again with the watch off to show what it does
        if sign < 0:
            continue
        quiet = model_run.simulate({**params, "watch_count": NO_WATCH}, parts, len(u), SEED,
                                   folder=folder / "model")
        try:
            alone = recovery(quiet["code"], u, TONE_CYCLES, TONE_LEVEL)
            print(f"overload: the same without the watch: back after {alone['recovery_cycles']} "
                  f"cycles", flush=True)
        except MeasurementError as err:
            print(f"overload: the same without the watch does not come back ({err})", flush=True)

    end = os.times()
    cpu = (end.user - start.user) + (end.children_user - start.children_user)
    print(f"overload: {cpu:.1f} CPU seconds for the model runs", flush=True)
    chosen = worst(results)
    print(f"recovery_cycles = {chosen['recovery_cycles']}")
    print(f"watch_resets = {chosen['watch_resets']}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as err:
        sys.exit(f"overload: error: {err}")
