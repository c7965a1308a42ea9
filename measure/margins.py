# Loop margins from Tian's method
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import MeasurementError


def tian_loop_gain(v1, i1, v2, i2):
    # Combine the voltage-injection run (v1, i1) and the current-injection run
    # (v2, i2). The probe source has its + node on the side that returns to the
    # amplifier input, the current goes into its - node, v is taken at that
    # node and i through the source. A positive result is negative feedback.
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    d = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return d / (1 - d)


def _check(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasurementError("frequency and gain must be equal 1-D vectors of 2 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("frequency or gain holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return freq, gain


def _interpolate(freq, values, k, level):
    # Interpolate linearly in log frequency between points k and k + 1.
    x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
    y0, y1 = values[k], values[k + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def unity_crossing(freq, gain):
    freq, gain = _check(freq, gain)
    magnitude = 20 * np.log10(np.abs(gain) + 1e-300)
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise MeasurementError("the gain never falls through 0 dB")
    return _interpolate(freq, magnitude, falls[0], 0.0)


def _phase_deg(gain):
    return np.degrees(np.unwrap(np.angle(gain)))


def phase_margin(freq, loop_gain):
    freq, loop_gain = _check(freq, loop_gain)
    crossing = unity_crossing(freq, loop_gain)
    phase = _phase_deg(loop_gain)
    margin = 180.0 + float(np.interp(math.log10(crossing), np.log10(freq), phase))
    if margin > 180.0:
        raise MeasurementError("the phase has wrapped past a full turn before the crossover")
    return margin


def worst_phase_margin(freq, loop_gains):
    if len(loop_gains) == 0:
        raise MeasurementError("no loop given")
    return min(phase_margin(freq, gain) for gain in loop_gains)


def read_wrdata(path):
    # Read an ngspice wrdata file of complex AC vectors: each vector is written
    # as frequency, real part and imaginary part.
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] < 3 or table.shape[1] % 3:
        raise MeasurementError(f"{path} is not a table of complex vectors")
    freq = table[:, 0]
    vectors = []
    for column in range(0, table.shape[1], 3):
        if not np.array_equal(table[:, column], freq):
            raise MeasurementError(f"{path} has vectors on different frequency points")
        vectors.append(table[:, column + 1] + 1j * table[:, column + 2])
    _check(freq, vectors[0])
    return freq, vectors


def probe_loop_gain(path):
    """Return ratio of one probe record: v1, i1, v2, i2 as complex vectors."""
    freq, vectors = read_wrdata(path)
    if len(vectors) != 4:
        raise MeasurementError(f"{path} holds {len(vectors)} vectors, not v1 i1 v2 i2")
    return freq, tian_loop_gain(*vectors)


def loop_figures(folder, phases=("",)):
    """Margins of the records a loop testbench wrote for each clock phase.

    Each phase has opamp, dm, cm1 and cm2 records (named with _PHASE where the
    phase is not empty). gbw is the op-amp's open-loop unity-gain frequency, fc the
    differential loop's crossover; margins are the worst over every phase.
    """
    folder = Path(folder)
    figures = {}
    for phase in phases:
        tag = f"_{phase}" if phase else ""
        freq, opamp = read_wrdata(folder / f"opamp{tag}.txt")
        if len(opamp) != 1:
            raise MeasurementError(f"opamp{tag}.txt holds {len(opamp)} vectors, not one")
        figures[f"gbw{tag}_hz"] = unity_crossing(freq, opamp[0])
        freq, loop = probe_loop_gain(folder / f"dm{tag}.txt")
        figures[f"fc{tag}_hz"] = unity_crossing(freq, loop)
        figures[f"pm{tag}_deg"] = phase_margin(freq, loop)
        for stage in ("cm1", "cm2"):
            freq, loop = probe_loop_gain(folder / f"{stage}{tag}.txt")
            figures[f"{stage}{tag}_pm_deg"] = phase_margin(freq, loop)
    tags = [f"_{phase}" if phase else "" for phase in phases]
    figures["gbw_mhz"] = min(figures[f"gbw{tag}_hz"] for tag in tags) / 1e6
    figures["pm_deg"] = min(figures[f"pm{tag}_deg"] for tag in tags)
    figures["cm_pm_deg"] = min(figures[f"{stage}{tag}_pm_deg"]
                               for tag in tags for stage in ("cm1", "cm2"))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.margins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--phases", nargs="+", default=[""],
                        help="clock phases the testbench ran, each with its own records")
    parser.add_argument("--fc-phase", default=None,
                        help="phase whose loop crossover is printed as fc_hz")
    args = parser.parse_args(argv)
    print(f"reading loop probe records in {args.folder}")
    figures = loop_figures(args.folder, args.phases)
    fc_tag = f"_{args.fc_phase}" if args.fc_phase else ("_" + args.phases[0] if args.phases[0] else "")
    for name, value in figures.items():
        if name.endswith("_hz"):
            continue
        print(f"{name} = {value:.5g}")
    print(f"fc_hz = {figures[f'fc{fc_tag}_hz']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
