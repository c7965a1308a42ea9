# Sample-and-hold step post-processing
"""Reads the S/H step record (time, outp, outn, inp, inn and the master's output
op, on) and prints the worst gain error of the held value against the input at the
sampling edge, the slave's worst remaining error against the master at the end of
its half period, and the worst settling time to 0.5 % of each step."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import read_record
from measure.spectrum import MeasurementError


def held_steps(time, out, inp, edges, period, tolerance=0.005):
    """Gain error and settling time of each held sample.

    The input sampled at each edge is compared with the output just before the next
    edge; settling is the last time after the edge at which the output is more than
    tolerance of its step away from that held value.
    """
    gains, settles = [], []
    for edge in edges:
        sampled = np.interp(edge, time, inp)
        before = np.interp(edge, time, out)
        held = np.interp(edge + period - 0.2e-9, time, out)
        step = held - before
        if abs(sampled) < 0.02 or abs(step) < 0.02:
            continue
        gains.append(held / sampled - 1.0)
        window = (time > edge) & (time < edge + period - 0.2e-9)
        outside = np.abs(out[window] - held) > tolerance * abs(step)
        if not np.any(outside):
            raise MeasurementError(f"output did not move after the edge at {edge:.3e} s")
        settles.append(time[window][np.nonzero(outside)[0][-1]] - edge)
    if not gains:
        raise MeasurementError("no step large enough to judge")
    return np.array(gains), np.array(settles)


def slave_errors(time, out, master, edges, period, end=0.1e-9):
    """Slave output's distance from the master output at the end of the slave's half
    period, as a fraction of each step.

    The slave copies the master while the clock is high; what is left at the falling
    edge is held, so this is the settling error that the held value carries.
    """
    errors = []
    for edge in edges:
        before = np.interp(edge, time, out)
        at_end = edge + period / 2 - end
        step = np.interp(at_end, time, master) - before
        if abs(step) < 0.02:
            continue
        errors.append(abs(np.interp(at_end, time, out) - np.interp(at_end, time, master)) / abs(step))
    if not errors:
        raise MeasurementError("no step large enough to judge")
    return np.array(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="sh_step.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--count", type=int, default=6)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, data = read_record(folder / args.record)
    cols = {name: data[:, k] for k, name in enumerate(header)}
    try:
        out = cols["v(outp)"] - cols["v(outn)"]
        inp = cols["v(inp)"] - cols["v(inn)"]
        master = cols["v(xdut.op)"] - cols["v(xdut.on)"]
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err
    edges = (args.first + np.arange(args.count)) * args.period + 0.05e-9
    gains, settles = held_steps(data[:, 0], out, inp, edges, args.period)
    for g, s in zip(gains, settles):
        print(f"sh_post: gain error {100 * g:+.3f} %, settled in {s * 1e9:.2f} ns", flush=True)
    worst = gains[np.argmax(np.abs(gains))]
    slave = slave_errors(data[:, 0], out, master, edges, args.period)
    print(f"sh_gain_error_pct = {100 * worst:.4f}")
    print(f"sh_slave_error_pct = {100 * np.max(slave):.4f}")
    print(f"sh_settle_ns = {1e9 * np.max(settles):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"sh_post: error: {err}", file=sys.stderr)
        sys.exit(1)
