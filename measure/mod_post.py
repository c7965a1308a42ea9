# Modulator record post-processing
"""Reads the record a modulator testbench wrote with wrdata (time, q0, q1, q2, rst1),
samples the comparator outputs once a clock period from the first edge after the
calibration release, and prints the SNDR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import MeasurementError, decode_thermometer, sample_bits, sndr_db


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"record {path} is empty")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise MeasurementError(f"record {path} has an unreadable line: {err}") from err
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"record {path} has ragged columns")
    return header, data


def release_time(time, wave, vdd):
    """First falling crossing of mid-rail."""
    above = wave > vdd / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasurementError("the loop was never released")
    i = falls[0]
    frac = (wave[i] - vdd / 2) / (wave[i] - wave[i + 1])
    return time[i] + frac * (time[i + 1] - time[i])


def codes_after_release(header, data, period, clock_delay, length, vdd, strobe=0.45):
    time = data[:, 0]
    columns = {name: data[:, k] for k, name in enumerate(header)}
    try:
        waves = [columns["v(q0)"], columns["v(q1)"], columns["v(q2)"]]
        release = release_time(time, columns["v(rst1)"], vdd)
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err
    first = int(np.ceil((release - clock_delay) / period))
    edges = clock_delay + (first + np.arange(length)) * period + strobe * period
    if edges[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.4e} s, before sample {length} "
                               f"at {edges[-1]:.4e} s")
    bits = sample_bits(time, waves, edges, vdd)
    return decode_thermometer(bits), release


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="mod_sine.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--length", type=int, default=512)
    parser.add_argument("--bin", type=int, default=5)
    parser.add_argument("--band", type=int, default=16)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"mod_post: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    codes, release = codes_after_release(header, data, args.period, args.clock_delay,
                                         args.length, vdd)
    print(f"mod_post: release at {release * 1e6:.4f} us, {len(codes)} samples, "
          f"mean code {np.mean(codes):+.4f}", flush=True)
    np.savetxt(folder / "codes.txt", codes, fmt="%.6f")
    print(f"sndr_db = {sndr_db(codes, args.bin, args.band):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"mod_post: error: {err}", file=sys.stderr)
        sys.exit(1)
