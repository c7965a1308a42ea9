# Bias settling after the supply ramp
"""Reads the record of the bias settling testbench (time, the three DACs' output
currents at a fixed code, the quantizer's cascode gates) and prints the time from the
start of the supply ramp until every DAC current stays within its relative tolerance
of its final value and every cascode gate within its voltage tolerance."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.dc_post import settle_time
from measure.mod_post import read_record
from measure.spectrum import MeasurementError


def final_value(time, wave, tail):
    """Mean of the wave over the last tail seconds of the record."""
    last = time >= time[-1] - tail
    if np.count_nonzero(last) < 2:
        raise MeasurementError("record too short for its final value")
    return float(np.mean(wave[last]))


def relative_settle(time, waves, tolerance, tail):
    """Time until every wave stays within tolerance (relative) of its final value.

    A wave that still drifts by more than a quarter of the tolerance over the last
    fifth of the record has no final value yet, and is an error.
    """
    scaled = {}
    for name, wave in waves.items():
        final = final_value(time, wave, tail)
        if final == 0:
            raise MeasurementError(f"{name} ends at zero")
        ratio = wave / final
        late = time >= time[-1] - 0.2 * (time[-1] - time[0])
        if np.ptp(ratio[late]) > tolerance / 4:
            raise MeasurementError(f"{name} still drifts at the end of the record")
        scaled[name] = ratio
    return settle_time(time, scaled, 1.0, tolerance)


def absolute_settle(time, waves, tolerance, tail):
    """Time until every wave stays within tolerance (volts) of its final value."""
    latest = 0.0
    for name, wave in waves.items():
        final = final_value(time, wave, tail)
        late = time >= time[-1] - 0.2 * (time[-1] - time[0])
        if np.ptp(wave[late]) > tolerance / 4:
            raise MeasurementError(f"{name} still drifts at the end of the record")
        latest = max(latest, settle_time(time, {name: wave}, final, tolerance))
    return latest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="bias_settle.txt")
    parser.add_argument("--current-tolerance", type=float, default=0.002)
    parser.add_argument("--cascode-tolerance", type=float, default=0.005)
    parser.add_argument("--tail", type=float, default=50e-9)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"settle_post: reading {folder / args.record}", flush=True)
    header, data = read_record(folder / args.record)
    time = data[:, 0]
    columns = {name: data[:, k] for k, name in enumerate(header)}
    try:
        currents = {name: columns[name] for name in ("dac1", "dac2", "dac0")}
        cascodes = {name: columns[name] for name in ("v(xq.vcn)", "v(xq.vcp)")}
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err

    dac = {name: relative_settle(time, {name: wave}, args.current_tolerance, args.tail)
           for name, wave in currents.items()}
    cascode = absolute_settle(time, cascodes, args.cascode_tolerance, args.tail)
    for name, value in dac.items():
        print(f"{name}_settle_us = {value * 1e6:.4f}")
    print(f"cascode_settle_us = {cascode * 1e6:.4f}")
    print(f"bias_settle_us = {max(max(dac.values()), cascode) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"settle_post: error: {err}", file=sys.stderr)
        sys.exit(1)
