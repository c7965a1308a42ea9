# Loop margins from Tian's method
import math
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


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


def gain_margin(freq, loop_gain):
    # Return infinity when the phase never reaches -180 degrees in the sweep.
    freq, loop_gain = _check(freq, loop_gain)
    phase = _phase_deg(loop_gain)
    falls = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if falls.size == 0:
        return math.inf
    k = falls[0]
    at = _interpolate(freq, phase, k, -180.0)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    return -float(np.interp(math.log10(at), np.log10(freq), magnitude))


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


def main(argv):
    # Print the margins of each loop-gain vector in each file.
    if len(argv) < 1:
        raise SystemExit("usage: python3 -m measure.margins FILE...")
    for path in argv:
        freq, vectors = read_wrdata(path)
        for number, gain in enumerate(vectors):
            print(f"crossover_mhz_{number} = {unity_crossing(freq, gain) / 1e6:.4g}")
            print(f"phase_margin_deg_{number} = {phase_margin(freq, gain):.4g}")
            print(f"gain_margin_db_{number} = {gain_margin(freq, gain):.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
