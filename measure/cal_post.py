# Comparator trip points from search records
"""Reads the record of the calibration testbench and prints each comparator's offset
before and after calibration. The bench searches each comparator's trip point by
successive approximation, and marks the clock edges whose decisions count. The trip
point is the middle of the tightest bracket of those decisions, read at the
comparator's own differential input and at y."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import read_record
from measure.spectrum import MeasurementError, sample_bits


def counted_runs(counted):
    """Index runs of consecutive marked clock edges, in order."""
    counted = np.asarray(counted, dtype=int)
    if counted.ndim != 1:
        raise MeasurementError("the search marks must be one-dimensional")
    padded = np.concatenate([[0], counted, [0]])
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0]
    return [np.arange(a, b) for a, b in zip(starts, stops)]


def search_trip(levels, decisions, resolution):
    """Middle of the tightest bracket of a search and its width.

    Decisions are 1 above the trip point and 0 below it. Raises unless both
    decisions occur, they are consistent with one trip point, and the bracket is no
    wider than resolution.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise MeasurementError("a search needs at least two levels, each with a decision")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a search level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a search decision is neither 0 nor 1")
    high = decisions == 1
    if high.all() or not high.any():
        raise MeasurementError(f"the search did not bracket the trip point "
                               f"({int(high.sum())} of {high.size} decisions high)")
    highest_low = levels[~high].max()
    lowest_high = levels[high].min()
    width = lowest_high - highest_low
    if width <= 0:
        raise MeasurementError(f"decisions disagree with one trip point "
                               f"(0 at {1e3 * highest_low:+.3f} mV, 1 at {1e3 * lowest_high:+.3f} mV)")
    if width > resolution:
        raise MeasurementError(f"bracket of {1e3 * width:.3f} mV is wider than "
                               f"{1e3 * resolution:.3f} mV")
    return 0.5 * (highest_low + lowest_high), width


def clock_edges(time, period, clock_delay, strobe):
    """Rising clock edges whose decisions are inside the record."""
    count = int(np.floor((time[-1] - clock_delay - strobe) / period)) + 1
    if count < 1:
        raise MeasurementError("record shorter than one clock period")
    return clock_delay + np.arange(count) * period


def read_param(path, name):
    """Value of one .param of a SPICE file written as name=number."""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                if key == name:
                    return float(value)
    raise MeasurementError(f"no parameter {name} in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="cal.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--decisions", type=int, default=8, help="decisions a search")
    parser.add_argument("--step", type=float, default=0.25e-3, help="search step in y (V)")
    parser.add_argument("--values", default="cells/values.spice")
    args = parser.parse_args(argv)
    v_thr = read_param(args.values, "v_thr")
    thresholds = (-v_thr, 0.0, v_thr)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"cal_post: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    cols = {name: data[:, k] for k, name in enumerate(header)}
    time = data[:, 0]
    try:
        y = cols["v(yp)"] - cols["v(yn)"]
        inputs = [cols[f"v(xq.a{k}p)"] - cols[f"v(xq.a{k}n)"] for k in range(3)]
        outputs = [cols[f"v(q{k})"] for k in range(3)]
        counted = cols["v(counted)"]
        done = cols["v(done)"]
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err

    # Find the six searches: three comparators before and three after calibration
    strobe = 0.45 * args.period
    edges = clock_edges(time, args.period, args.clock_delay, strobe)
    runs = counted_runs(sample_bits(time, [counted], edges, vdd)[:, 0])
    if len(runs) != 6 or any(len(run) != args.decisions for run in runs):
        raise MeasurementError(f"expected 6 searches of {args.decisions} decisions, found "
                               f"{[len(run) for run in runs]}")
    if sample_bits(time, [done], edges[runs[2][-1:]], vdd)[0, 0] != 0:
        raise MeasurementError("calibration was done before the searches before it ended")
    if sample_bits(time, [done], edges[runs[3][:1]], vdd)[0, 0] != 1:
        raise MeasurementError("calibration was not done before the searches after it")

    # Bracket each trip point at the comparator input and at y
    results = {}
    for phase, group in (("before", runs[:3]), ("after", runs[3:])):
        offsets, errors = [], []
        for k, run in enumerate(group):
            at = edges[run]
            decisions = sample_bits(time, [outputs[k]], at + strobe, vdd)[:, 0]
            own = np.interp(at, time, inputs[k])
            at_y = np.interp(at, time, y)
            offset, width = search_trip(own, decisions, 1.2 * args.step)
            trip_y, _ = search_trip(at_y, decisions, 1.2 * args.step)
            offsets.append(offset)
            errors.append(trip_y - thresholds[k])
            print(f"cal_post: {phase}: comparator {k} trips at {1e3 * offset:+.3f} mV "
                  f"(bracket {1e3 * width:.3f} mV), y at {1e3 * trip_y:+.3f} mV", flush=True)
        print(f"cal_post: {phase}: comparator offsets "
              + ", ".join(f"{1e3 * v:+.2f}" for v in offsets) + " mV; threshold errors at y "
              + ", ".join(f"{1e3 * v:+.2f}" for v in errors) + " mV", flush=True)
        results[phase] = (max(abs(v) for v in offsets), max(abs(v) for v in errors))

    print(f"offset_before_mv = {1e3 * results['before'][0]:.3f}")
    print(f"offset_after_mv = {1e3 * results['after'][0]:.3f}")
    print(f"threshold_error_after_mv = {1e3 * results['after'][1]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"cal_post: error: {err}", file=sys.stderr)
        sys.exit(1)
