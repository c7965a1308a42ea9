# Overload recovery
"""Cycles from the end of an overload burst until the modulator output is back on
its input tone, and the overload watch resets, from a code record and the input at
each sampling instant (in full-scale units). Reads the record of the transistor
overload testbench when run as a script."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.mod_post import codes_after_release, read_record, release_time
from measure.spectrum import MeasurementError

THRESHOLD = 0.01
HALF_LENGTH = 32
TONE_TOLERANCE_DB = 1.0


def burst_end(u, full_scale=1.0):
    """Index of the first sample after the last one beyond full scale."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise MeasurementError("the input record must be one-dimensional and finite")
    over = np.nonzero(np.abs(u) > full_scale)[0]
    if len(over) == 0:
        raise MeasurementError("the input never goes beyond full scale: no overload to recover from")
    return int(over[-1]) + 1


def tone_fit(codes, freq, start):
    """Least-squares tone of known frequency (cycles^-1) and offset over codes[start:].

    Returns amplitude, offset and the fitted tone over the whole record.
    """
    n = np.arange(len(codes), dtype=float)
    basis = np.column_stack([np.sin(2 * np.pi * freq * n), np.cos(2 * np.pi * freq * n),
                             np.ones_like(n)])
    coef, *_ = np.linalg.lstsq(basis[start:], codes[start:], rcond=None)
    return float(np.hypot(coef[0], coef[1])), float(coef[2]), basis @ coef


def inband_error(error, start, half_length=HALF_LENGTH):
    """Error under a zero-phase sinc-squared low-pass, from sample start on.

    The window is cut at start and renormalised, so the samples before start (the
    overload itself) never reach the result. Samples whose window runs past the end
    of the record are left as NaN.
    """
    weights = np.convolve(np.ones(half_length), np.ones(half_length))
    weights /= weights.sum()
    reach = half_length - 1
    out = np.full(len(error), np.nan)
    for n in range(start, len(error) - reach):
        low, high = max(start, n - reach), n + reach + 1
        taps = weights[low - n + reach:high - n + reach]
        out[n] = np.dot(taps, error[low:high]) / taps.sum()
    return out


def recovery(codes, u, freq, tone_amplitude, threshold=THRESHOLD, half_length=HALF_LENGTH):
    """Recovery after the last overload sample of a record.

    The tone is fitted over the second half of what follows the burst and must match
    the input tone within TONE_TOLERANCE_DB with an offset within threshold. The
    recovery is the first sample after the burst from which the in-band error
    against that tone stays within threshold until the end of the record; it must
    come before the fitted half. Returns a dict of the figures.
    """
    codes = np.asarray(codes, dtype=float)
    u = np.asarray(u, dtype=float)
    if codes.ndim != 1 or codes.shape != u.shape:
        raise MeasurementError("codes and input must be one-dimensional and of equal length")
    if not np.all(np.isfinite(codes)) or np.any(np.abs(codes) > 1.0 + 1e-9):
        raise MeasurementError("a code is not finite or lies beyond the quantizer levels")
    if tone_amplitude <= 0 or not 0 < freq < 0.5:
        raise MeasurementError("the tone needs a positive amplitude and a frequency under half the rate")

    end = burst_end(u)
    after = len(codes) - end
    if after < 8 * half_length:
        raise MeasurementError(f"only {after} samples follow the burst, fewer than {8 * half_length}")
    fit_start = end + after // 2
    amplitude, offset, tone = tone_fit(codes, freq, fit_start)
    gain_db = 20 * np.log10(max(amplitude, 1e-12) / tone_amplitude)
    if abs(gain_db) > TONE_TOLERANCE_DB or abs(offset) > threshold:
        raise MeasurementError(f"the loop is not back on its input by the end of the record: the tail "
                               f"holds the tone at {gain_db:+.2f} dB with an offset of "
                               f"{100 * offset:+.2f} % of full scale")

    error = inband_error(codes - tone, end, half_length)[end:len(codes) - half_length + 1]
    outside = np.nonzero(np.abs(error) > threshold)[0]
    back = end if len(outside) == 0 else end + int(outside[-1]) + 1
    if back >= fit_start:
        raise MeasurementError(f"the in-band error is still beyond {100 * threshold:.1f} % of full "
                               f"scale {back - end} samples after the burst, inside the fitted tail")
    return {
        "burst_end": end,
        "recovery_cycles": back - end,
        "tone_gain_db": gain_db,
        "offset_pct": 100 * offset,
        "peak_error_pct": 100 * float(np.max(np.abs(error))),
        "settled_error_pct": 100 * float(np.max(np.abs(error[back - end:]))),
    }


def worst(results):
    """The result with the most recovery cycles, the first of equals."""
    if not results:
        raise MeasurementError("no recovery results to compare")
    return max(results, key=lambda r: r["recovery_cycles"])


def pulses_after(time, wave, start, vdd):
    """Rising crossings of mid-rail after time start."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(wave, dtype=float) > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    return int(np.sum(time[rises] > start))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="overload.txt")
    parser.add_argument("--period", type=float, default=15.625e-9)
    parser.add_argument("--clock-delay", type=float, default=1e-9)
    parser.add_argument("--length", type=int, default=400)
    parser.add_argument("--tone-freq", type=float, default=5 / 512, help="cycles^-1")
    parser.add_argument("--tone-amplitude", type=float, default=0.5, help="full-scale units")
    parser.add_argument("--full-scale", type=float, default=1.0, help="differential peak volts")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"recovery: reading {folder / args.record} at VDD {vdd} V", flush=True)
    header, data = read_record(folder / args.record)
    columns = {name: data[:, k] for k, name in enumerate(header)}
    try:
        u_wave, rst2 = columns["u_diff"], columns["v(rst2)"]
    except KeyError as err:
        raise MeasurementError(f"record lacks column {err}") from err

    # Sample codes and input at each conversion from the release on
    codes, release = codes_after_release(header, data, args.period, args.clock_delay,
                                         args.length, vdd)
    first = int(np.ceil((release - args.clock_delay) / args.period))
    edges = args.clock_delay + (first + np.arange(args.length)) * args.period
    u = np.interp(edges, data[:, 0], u_wave) / args.full_scale
    print(f"recovery: release at {release * 1e6:.4f} us, {len(codes)} samples, "
          f"input peak {np.max(np.abs(u)):.3f} of full scale", flush=True)

    # Judge the recovery and count the watch resets after the release
    result = recovery(codes, u, args.tone_freq, args.tone_amplitude)
    resets = pulses_after(data[:, 0], rst2, release_time(data[:, 0], columns["v(rst1)"], vdd), vdd)
    print(f"recovery: burst ends at sample {result['burst_end']}, tone back at "
          f"{result['tone_gain_db']:+.2f} dB, offset {result['offset_pct']:+.3f} %, "
          f"in-band error peak {result['peak_error_pct']:.2f} % and "
          f"{result['settled_error_pct']:.2f} % once back", flush=True)
    np.savetxt(folder / "overload_codes.txt", np.column_stack([codes, u]), fmt="%.6f")
    print(f"recovery_cycles = {result['recovery_cycles']}")
    print(f"watch_resets = {resets}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"recovery: error: {err}", file=sys.stderr)
        sys.exit(1)
