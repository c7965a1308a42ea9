# Fits of block testbench records
"""Fits that turn the records of the model's block testbenches (.ac magnitudes, .noise
densities, DC sweeps, transients) into model parameters."""

import numpy as np

from measure.spectrum import MeasurementError


def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasurementError(f"{name}: need two equal one-dimensional records of 3 or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: record holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name}: sweep axis is not rising")
    return x, y


def log_interp(freq, mag, at):
    """Magnitude at frequency at, interpolated on log-log axes."""
    freq, mag = _curve(freq, mag, "log_interp")
    if not freq[0] <= at <= freq[-1] or np.any(mag <= 0):
        raise MeasurementError(f"log_interp: {at:g} Hz outside the sweep or a zero magnitude")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(mag))))


def falling_crossing(freq, mag, level):
    """First frequency at which mag falls through level (log-log interpolation)."""
    freq, mag = _curve(freq, mag, "falling_crossing")
    if np.any(mag <= 0):
        raise MeasurementError("falling_crossing: zero magnitude")
    above = mag >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasurementError(f"falling_crossing: the magnitude never falls through {level:g}")
    i = falls[0]
    lf, lm = np.log(freq[i:i + 2]), np.log(mag[i:i + 2])
    frac = (np.log(level) - lm[0]) / (lm[1] - lm[0])
    return float(np.exp(lf[0] + frac * (lf[1] - lf[0])))


def gain_and_gbw(freq, mag):
    """Low-frequency gain (first point) and unity-gain frequency of an open-loop gain."""
    freq, mag = _curve(freq, mag, "gain_and_gbw")
    gain = float(mag[0])
    if gain <= 1:
        raise MeasurementError(f"gain_and_gbw: low-frequency gain {gain:g} is not above 1")
    return gain, falling_crossing(freq, mag, 1.0)


def pole_frequency(freq, mag, plateau_at):
    """-3 dB frequency of a low-pass response whose plateau is read at plateau_at."""
    plateau = log_interp(freq, mag, plateau_at)
    freq = np.asarray(freq, dtype=float)
    above = freq >= plateau_at
    return plateau, falling_crossing(freq[above], np.asarray(mag, dtype=float)[above],
                                     plateau / np.sqrt(2.0))


def leaky_integrator_capacitance(freq, mag, resistance, leak, at):
    """C of an R-C integrator with a DC path leak across C, from its gain magnitude
    (leak/R) / sqrt(1 + (2 pi f leak C)^2) at frequency at."""
    if not (resistance > 0 and leak > 0):
        raise MeasurementError("leaky_integrator_capacitance: resistances must be positive")
    ratio = leak / (resistance * log_interp(freq, mag, at))
    if ratio <= 1:
        raise MeasurementError("leaky_integrator_capacitance: gain above the DC path's")
    return float(np.sqrt(ratio ** 2 - 1) / (2 * np.pi * at * leak))


def unleak(freq, mag, corner):
    """Magnitude with the high-pass of a DC path (corner frequency) taken out."""
    freq, mag = _curve(freq, mag, "unleak")
    if not corner > 0:
        raise MeasurementError("unleak: corner must be positive")
    return mag * np.sqrt(1 + (corner / freq) ** 2)


def band_density(freq, density, low, high):
    """RMS value of a noise density (V/sqrt(Hz)) over [low, high], as a density."""
    freq, density = _curve(freq, density, "band_density")
    if not (freq[0] <= low < high <= freq[-1]):
        raise MeasurementError("band_density: band outside the sweep")
    grid = np.geomspace(low, high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


def edge_time(time, wave, level, after, rising=True):
    """First crossing of level in the given direction after time after."""
    time, wave = _curve(time, wave, "edge_time")
    above = wave > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    if len(hits) == 0:
        raise MeasurementError(f"edge_time: no {'rising' if rising else 'falling'} crossing of "
                               f"{level:g} after {after:g}")
    i = hits[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


def approach_time(time, wave, start, end, final, fraction=np.exp(-1.0)):
    """Time from start until wave first comes within fraction of its step of final.

    With the default 1/e this is the time constant of a first-order approach; an
    underdamped approach gives its rise-time equivalent, which a fit of the ringing
    tail would not.
    """
    time, wave = _curve(time, wave, "approach_time")
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 4:
        raise MeasurementError("approach_time: fewer than 4 points in the window")
    t = time[window]
    dist = np.abs(wave[window] - final)
    step = abs(np.interp(start, time, wave) - final)
    if step <= 0:
        raise MeasurementError("approach_time: no step to settle")
    inside = np.nonzero(dist < fraction * step)[0]
    if len(inside) == 0:
        raise MeasurementError("approach_time: the wave never comes close to its final value")
    i = inside[0]
    if i == 0:
        return float(t[0] - start)
    level = fraction * step
    return float(t[i - 1] + (dist[i - 1] - level) * (t[i] - t[i - 1]) / (dist[i - 1] - dist[i]) - start)


def unit_currents(full, without):
    """Currents of three push-pull units from the differential output at code 111 and
    at the three codes with one unit turned over (unit 0, 1, 2 in that order).

    Turning a unit over changes the differential current by four unit currents.
    """
    full = np.asarray(full, dtype=float)
    without = np.asarray(without, dtype=float)
    if without.shape != (3,) + full.shape:
        raise MeasurementError("unit_currents: need three turned-over codes for each DAC")
    units = (full[None, ...] - without) / 4.0
    if not np.all(np.isfinite(units)) or np.any(units * np.sign(np.mean(units)) <= 0):
        raise MeasurementError("unit_currents: a unit carries no current or the wrong sign")
    return np.abs(units)


def rms_agreement_pct(model, transistors):
    """|rms(model) / rms(transistors) - 1| in %, over records of the same length."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or len(model) < 2:
        raise MeasurementError("rms_agreement_pct: need two one-dimensional records of one length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("rms_agreement_pct: record holds non-finite values")
    reference = np.sqrt(np.mean(transistors ** 2))
    if reference <= 0:
        raise MeasurementError("rms_agreement_pct: the transistor record is zero")
    return float(100.0 * abs(np.sqrt(np.mean(model ** 2)) / reference - 1.0))


def linear_zero(x0, y0, x1, y1):
    """Zero of the straight line through (x0, y0) and (x1, y1)."""
    values = (x0, y0, x1, y1)
    if not all(np.isfinite(v) for v in values) or x0 == x1 or y0 == y1:
        raise MeasurementError("linear_zero: two distinct finite points with a slope are needed")
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))
