"""Comparator timing and trip point extraction."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import MeasurementError


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasurementError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasurementError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="both"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = _check_trace(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        rising = above[i + 1]
        if edge == "rise" and not rising:
            continue
        if edge == "fall" and rising:
            continue
        v0, v1 = value[i], value[i + 1]
        fraction = (level - v0) / (v1 - v0)
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


def clock_to_output(time, clock, output, edge, level=None, after=None):
    """Delay from the last rising clock edge to the first output edge after it.

    edge is the expected output transition ("rise" or "fall"). The output must
    sit at the opposite level just before that clock edge and must not move the
    other way afterwards; otherwise the record is rejected.
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"output edge must be rise or fall, not {edge!r}")
    time, clock = _check_trace(time, clock)
    _, output = _check_trace(time, output)
    if level is None:
        level = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() < 0.5 * level:
        raise MeasurementError("clock does not toggle")

    clock_edges = crossings(time, clock, level, "rise")
    if after is not None:
        clock_edges = clock_edges[clock_edges >= after]
    if clock_edges.size == 0:
        raise MeasurementError("no rising clock edge in the record")
    start = clock_edges[-1]

    before = output[time < start]
    if before.size == 0:
        raise MeasurementError("no output sample before the clock edge")
    was_high = before[-1] > level
    if was_high == (edge == "rise"):
        raise MeasurementError("output did not hold the opposite decision before the edge")

    window = time >= start
    forward = crossings(time[window], output[window], level, edge)
    backward = crossings(time[window], output[window], level,
                         "fall" if edge == "rise" else "rise")
    if forward.size == 0:
        raise MeasurementError(f"output does not {edge} after the clock edge")
    if backward.size:
        raise MeasurementError("output moves both ways after the clock edge")
    return forward[0] - start


def worst(values):
    """Largest of a named set of figures, returned as (name, value)."""
    if not values:
        raise MeasurementError("nothing to pick the worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"figure {name} is missing or not finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"empty waveform file {path}")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} has no vector-name header")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a non-numeric value") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} is garbled")
    return {name: data[:, i] for i, name in enumerate(names)}


def kickback(time, trace, at, window=1.5e-9, lead=200e-12):
    """Largest excursion of trace within window after time at.

    The reference is the value lead before at, ahead of the clock slope.
    """
    time, trace = _check_trace(time, trace)
    reference = np.interp(at - lead, time, trace)
    inside = (time >= at) & (time <= at + window)
    if not inside.any():
        raise MeasurementError("no samples after the clock edge")
    return float(np.max(np.abs(trace[inside] - reference)))


def qdelay_report(folder, comparators=(0, 1, 2), edges=("rise", "fall")):
    """Delays and kickback of the qdelay testbench records in folder."""
    delays = {}
    kicks_y = {}
    kicks_tap = {}
    for k in comparators:
        for edge in edges:
            columns = read_wrdata(Path(folder) / f"qdelay_{k}_{edge}.txt")
            names = list(columns)
            if len(names) < 5:
                raise MeasurementError(f"qdelay_{k}_{edge}.txt lacks columns")
            time = columns["time"]
            clock = columns[names[1]]
            output = columns[names[2]]
            level = 0.5 * (clock.min() + clock.max())
            delay = clock_to_output(time, clock, output, edge, level)
            start = crossings(time, clock, level, "rise")[-1]
            delays[f"{k}_{edge}"] = delay
            kicks_y[f"{k}_{edge}"] = kickback(time, columns[names[3]], start)
            kicks_tap[f"{k}_{edge}"] = kickback(time, columns[names[4]], start)
    return delays, kicks_y, kicks_tap


def main(argv):
    if len(argv) < 2 or argv[1] != "qdelay":
        print("usage: python3 -m measure.timing qdelay [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading qdelay records in {folder}")
    delays, kicks_y, kicks_tap = qdelay_report(folder)
    for name, delay in delays.items():
        print(f"delay_q{name}_ns = {delay * 1e9:.4f}")
    name, value = worst(delays)
    print(f"worst edge is q{name}")
    print(f"kickback_y_mv = {worst(kicks_y)[1] * 1e3:.4f}")
    print(f"kickback_tap_mv = {worst(kicks_tap)[1] * 1e3:.4f}")
    print(f"delay_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
