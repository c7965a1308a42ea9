# Modulator output spectrum
"""SNDR of a modulator code record and the decoding of its quantizer outputs."""

import numpy as np

LEVELS = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])


class MeasurementError(ValueError):
    pass


def sndr_db(codes, signal_bin, band_bins, guard=2):
    """SNDR in dB of a coherently sampled record under a Hann window.

    signal_bin is the tone's FFT bin, band_bins the last bin of the band; the
    tone takes signal_bin +- guard, and bins 0 and 1 (DC under the window) are
    left out of the noise.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise MeasurementError("record too short or not one-dimensional")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("record holds non-finite values")
    length = len(codes)
    if not (guard + 2 <= signal_bin <= band_bins - guard) or band_bins >= length // 2:
        raise MeasurementError("tone bin or band outside the record")

    # periodic Hann: a coherent tone leaks into its two neighbours only
    window = np.hanning(length + 1)[:-1]
    power = np.abs(np.fft.rfft(codes * window)) ** 2
    tone = slice(signal_bin - guard, signal_bin + guard + 1)
    signal_power = power[tone].sum()
    band = power[2:band_bins + 1].sum()
    noise = band - signal_power
    if signal_power <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in band: the record cannot be judged")
    return 10.0 * np.log10(signal_power / noise)


def decode_thermometer(bits):
    """Quantizer level of each sample from its three comparator bits (rows q0 q1 q2).

    A code that is not a thermometer code (a bubble) is an error.
    """
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != 3:
        raise MeasurementError("expected three comparator bits a sample")
    ones = bits.sum(axis=1)
    valid = np.array([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]])
    for row in bits:
        if not any(np.array_equal(row, v) for v in valid):
            raise MeasurementError(f"bubble in the thermometer code: {row.tolist()}")
    return LEVELS[ones]


def sample_bits(time, waves, edges, vdd):
    """Logic levels of each wave at each sampling time, from a simulated record.

    A sample between 20 % and 80 % of VDD is undecided and an error.
    """
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time axis missing or not monotonic")
    if len(edges) == 0 or edges[-1] > time[-1] or edges[0] < time[0]:
        raise MeasurementError("sampling times outside the record")
    out = np.zeros((len(edges), len(waves)), dtype=int)
    for j, wave in enumerate(waves):
        values = np.interp(edges, time, np.asarray(wave, dtype=float))
        undecided = np.abs(values - vdd / 2) < 0.3 * vdd
        if np.any(undecided):
            first = int(np.argmax(undecided))
            raise MeasurementError(f"wave {j} undecided at {edges[first]:.4e} s ({values[first]:.3f} V)")
        out[:, j] = values > vdd / 2
    return out
