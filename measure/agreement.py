# Model against transistors on a DC record
"""Figures that compare the model's quantizer input and codes with the transistors'
over the same window: the mean code, the mean of y and the distance between the two
distributions of y."""

import numpy as np

from measure.dc_post import weighted_mean
from measure.spectrum import MeasurementError


def _records(runs, name):
    """One-dimensional finite records of one length, from a list of model runs."""
    if not runs:
        raise MeasurementError(f"{name}: no model run")
    out = [np.asarray(run, dtype=float) for run in runs]
    length = out[0].shape
    for record in out:
        if record.ndim != 1 or record.shape != length or len(record) < 2:
            raise MeasurementError(f"{name}: model runs are not one-dimensional records of one length")
        if not np.all(np.isfinite(record)):
            raise MeasurementError(f"{name}: a model run holds non-finite values")
    return out


def _single(record, name, length):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.shape != length:
        raise MeasurementError(f"{name}: the transistor record does not match the model runs")
    if not np.all(np.isfinite(record)):
        raise MeasurementError(f"{name}: the transistor record holds non-finite values")
    return record


def mean_code_diff_pct(model_codes, codes):
    """|model - transistors| of the sinc^2-weighted mean code, in % of full scale. The
    model's figure is the average over its runs."""
    runs = _records(model_codes, "mean_code_diff_pct")
    codes = _single(codes, "mean_code_diff_pct", runs[0].shape)
    model = np.mean([weighted_mean(run) for run in runs])
    return float(100.0 * abs(model - weighted_mean(codes)))


def mean_y_diff_mv(model_y, y):
    """|model - transistors| of the mean quantizer input, in mV (records in V)."""
    runs = _records(model_y, "mean_y_diff_mv")
    y = _single(y, "mean_y_diff_mv", runs[0].shape)
    return float(1e3 * abs(np.mean(np.concatenate(runs)) - np.mean(y)))


def distribution_distance(model_y, y):
    """Largest distance between the empirical distributions of y (Kolmogorov-Smirnov),
    the model's runs pooled: 0 for equal distributions, 1 for disjoint ones."""
    runs = _records(model_y, "distribution_distance")
    y = np.sort(_single(y, "distribution_distance", runs[0].shape))
    pooled = np.sort(np.concatenate(runs))
    points = np.concatenate([pooled, y])
    model_cdf = np.searchsorted(pooled, points, side="right") / len(pooled)
    transistor_cdf = np.searchsorted(y, points, side="right") / len(y)
    return float(np.max(np.abs(model_cdf - transistor_cdf)))


def figures(model_runs, codes, y):
    """The three figures of model runs (dicts with code and y) against one transistor
    record, by the names that the DC testbench prints."""
    model_y = [run["y"] for run in model_runs]
    return {
        "mean_code_diff_pct": mean_code_diff_pct([run["code"] for run in model_runs], codes),
        "mean_y_diff_mv": mean_y_diff_mv(model_y, y),
        "y_distribution_distance": distribution_distance(model_y, y),
    }
