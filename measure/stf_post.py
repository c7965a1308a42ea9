# Two-tone STF post-processing
"""Reads the record of the two-tone modulator testbench (time, q0, q1, q2, rst1),
samples the codes from the calibration release and prints the out-of-band tone's
level against the in-band tone's, both of the same input amplitude."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import codes_after_release, read_record
from measure.spectrum import MeasurementError


def tone_power(codes, tone_bin):
    """Power of a coherent tone under a periodic Hann window: its three main-lobe bins."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not np.all(np.isfinite(codes)):
        raise MeasurementError("code record too short, not one-dimensional or not finite")
    if not 2 <= tone_bin <= len(codes) // 2 - 2:
        raise MeasurementError(f"tone bin {tone_bin} outside the record of {len(codes)}")
    window = np.hanning(len(codes) + 1)[:-1]
    power = np.abs(np.fft.rfft(codes * window)) ** 2
    return float(power[tone_bin - 1:tone_bin + 2].sum())


def stf_ratio_db(codes, bin_in, bin_out):
    """Level of the tone at bin_out over the tone at bin_in, in dB."""
    if abs(bin_out - bin_in) < 3:
        raise MeasurementError("the two tones share main-lobe bins")
    low = tone_power(codes, bin_in)
    high = tone_power(codes, bin_out)
    if low <= 0 or high <= 0:
        raise MeasurementError("a tone is missing from the record")
    return 10.0 * np.log10(high / low)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="stf_tran.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--length", type=int, default=768)
    parser.add_argument("--bin-in", type=int, default=7)
    parser.add_argument("--bin-out", type=int, required=True)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"stf_post: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    codes, release = codes_after_release(header, data, args.period, args.clock_delay,
                                         args.length, vdd)
    print(f"stf_post: release at {release * 1e6:.4f} us, {len(codes)} samples, tones at bins "
          f"{args.bin_in} and {args.bin_out}", flush=True)
    np.savetxt(folder / "codes.txt", codes, fmt="%.6f")
    print(f"stf_db = {stf_ratio_db(codes, args.bin_in, args.bin_out):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"stf_post: error: {err}", file=sys.stderr)
        sys.exit(1)
