# Comparator trip points from ramp windows
"""Reads the record of the calibration testbench and prints each comparator's offset
before and after calibration. In every window the input ramps up slowly through one
comparator's threshold; the trip point is the comparator's own differential input
midway between the last clock edge that decided 0 and the first that decided 1."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import read_record
from measure.spectrum import MeasurementError, sample_bits


def trip_point(time, edges, decision, level, vdd, strobe):
    """Input level at the 0-to-1 step of one comparator across a rising ramp.

    edges are the clock edges of the window, decision the comparator output and
    level the input it decides on. Raises unless the window starts at 0 and ends at 1
    with exactly one step.
    """
    bits = sample_bits(time, [decision], edges + strobe, vdd)[:, 0]
    if bits[0] != 0 or bits[-1] != 1:
        raise MeasurementError(f"no trip inside the window (first {bits[0]}, last {bits[-1]})")
    steps = np.nonzero(np.diff(bits) != 0)[0]
    if len(steps) != 1:
        raise MeasurementError(f"{len(steps)} output changes across a monotonic ramp")
    k = steps[0]
    at_edges = np.interp(edges[k:k + 2], time, level)
    return float(np.mean(at_edges))


def read_param(path, name):
    """Value of one .param of a SPICE file written as name=number."""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                if key == name:
                    return float(value)
    raise MeasurementError(f"no parameter {name} in {path}")


def window_edges(start_cycle, settle, ramp, period, clock_delay):
    return clock_delay + (start_cycle + settle + np.arange(ramp)) * period


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="cal.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--before", type=int, nargs=3, required=True, help="window start cycles")
    parser.add_argument("--after", type=int, nargs=3, required=True, help="window start cycles")
    parser.add_argument("--settle", type=int, default=4)
    parser.add_argument("--ramp-before", type=int, default=40)
    parser.add_argument("--ramp-after", type=int, default=48)
    parser.add_argument("--values", default="cells/values.spice")
    args = parser.parse_args(argv)
    v_thr = read_param(args.values, "v_thr")
    thresholds = (-v_thr, 0.0, v_thr)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"cal_post: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    cols = {name: data[:, k] for k, name in enumerate(header)}
    time = cols["time"] if "time" in cols else data[:, 0]
    try:
        y = cols["v(yp)"] - cols["v(yn)"]
        inputs = [cols[f"v(xq.a{k}p)"] - cols[f"v(xq.a{k}n)"] for k in range(3)]
        outputs = [cols[f"v(q{k})"] for k in range(3)]
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err

    strobe = 0.45 * args.period
    first_after = window_edges(args.after[0], 0, 1, args.period, args.clock_delay)
    if sample_bits(time, [cols.get("v(done)", np.zeros_like(time))], first_after, vdd)[0, 0] != 1:
        raise MeasurementError("calibration was not done before the windows after it")
    results = {}
    for phase, starts, ramp in (("before", args.before, args.ramp_before),
                                ("after", args.after, args.ramp_after)):
        offsets, errors = [], []
        for k in range(3):
            edges = window_edges(starts[k], args.settle, ramp, args.period, args.clock_delay)
            offsets.append(trip_point(time, edges, outputs[k], inputs[k], vdd, strobe))
            errors.append(trip_point(time, edges, outputs[k], y, vdd, strobe) - thresholds[k])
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
