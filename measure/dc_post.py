# DC record post-processing
"""Reads the record a DC testbench wrote with wrdata (time, q0, q1, q2, rst1 and the
amplifier output common modes cm_*), prints the DC error of the sinc^2-weighted mean
code over the window after the calibration release and the start-up time after the supply ramp."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import codes_after_release, read_record
from measure.spectrum import MeasurementError


def sinc_weights(length):
    """Symmetric sinc^2 (triangular) weights over length samples, summing to 1.

    A plain mean of four-level codes steps in 0.33 % of full scale and carries the
    integrator states at both ends of the window. The triangle fades both ends out,
    so on the sampled loop at 1/8 of full scale the estimate strays about 0.05 % rms
    from the long-run mean where the plain mean strays 0.25 %; the NTF zeros sit off
    DC, so no weighting of 200 codes does much better.
    """
    if length < 2:
        raise MeasurementError(f"a window of {length} samples is too short")
    n = np.arange(length)
    weights = np.minimum(n + 1, length - n).astype(float)
    return weights / weights.sum()


def weighted_mean(codes):
    """Mean code under sinc^2 weights (codes in full scale)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)):
        raise MeasurementError("no usable codes")
    return float(np.sum(sinc_weights(len(codes)) * codes))


def dc_error_pct(codes, expected):
    """|weighted mean code - expected| in % of full scale."""
    return 100.0 * abs(weighted_mean(codes) - expected)


def period_average(time, wave, period, points=32):
    """Wave averaged over one clock period, on a uniform grid of points a period.

    Switching ripple inside a period is not common-mode settling, so the settling
    test reads the average.
    """
    step = period / points
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 2 * points:
        raise MeasurementError("record shorter than two clock periods")
    uniform = np.interp(grid, time, wave)
    kernel = np.ones(points) / points
    averaged = np.convolve(uniform, kernel, mode="valid")
    return grid[points - 1:], averaged


def settle_time(time, waves, target, tolerance, start=0.0, period=None):
    """Time from start until every wave stays within tolerance of target to the end.

    With period given, each wave is averaged over one period first. Raises if a wave
    is still outside at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    latest = start
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        wave_time = time
        if period is not None:
            wave_time, wave = period_average(time, wave, period)
        outside = np.abs(wave - target) > tolerance
        if outside[-1]:
            raise MeasurementError(f"{name} is {wave[-1] - target:+.4f} V from its target at the end")
        idx = np.nonzero(outside)[0]
        if len(idx):
            latest = max(latest, wave_time[idx[-1] + 1])
    return latest - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="mod_dc.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--length", type=int, default=200)
    parser.add_argument("--input", type=float, default=0.125, help="DC input in full scale")
    parser.add_argument("--ramp-start", type=float, default=0.0)
    parser.add_argument("--tolerance", type=float, default=0.05)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"dc_post: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    codes, release = codes_after_release(header, data, args.period, args.clock_delay,
                                         args.length, vdd)
    print(f"dc_post: release at {release * 1e6:.4f} us, plain mean code {np.mean(codes):+.5f}, "
          f"weighted {weighted_mean(codes):+.5f}", flush=True)
    cm = {name: data[:, k] for k, name in enumerate(header) if name.startswith("cm_")}
    if not cm:
        raise MeasurementError("record holds no amplifier common-mode column")
    startup = settle_time(data[:, 0], cm, vdd / 2, args.tolerance, args.ramp_start, args.period)
    print(f"dc_error_pct = {dc_error_pct(codes, args.input):.4f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"dc_post: error: {err}", file=sys.stderr)
        sys.exit(1)
