# Model agreement figure tests
import numpy as np
import pytest

from measure.agreement import distribution_distance, mean_code_diff_pct, mean_y_diff_mv
from measure.spectrum import MeasurementError

LEVELS = np.array([-1.0, -1 / 3, 1 / 3, 1.0])


def codes_with_mean(mean, length=200, seed=1):
    """Codes of the four levels whose plain and weighted means both sit near mean."""
    rng = np.random.default_rng(seed)
    ones = rng.random(length) < (mean + 1 / 3) / (2 / 3)
    return np.where(ones, 1 / 3, -1 / 3)


def test_mean_code_difference_in_percent():
    # two levels alternating give mean 0; all +1/3 gives 1/3
    zero = np.tile([1 / 3, -1 / 3], 100)
    third = np.full(200, 1 / 3)
    assert mean_code_diff_pct([zero, zero], third) == pytest.approx(100 / 3, rel=1e-9)
    assert mean_code_diff_pct([third], zero) == pytest.approx(100 / 3, rel=1e-9)


def test_mean_code_averages_the_model_runs():
    low = np.full(200, -1 / 3)
    high = np.full(200, 1 / 3)
    assert mean_code_diff_pct([low, high], np.zeros(200)) == pytest.approx(0.0, abs=1e-12)
    assert mean_code_diff_pct([low, low, high], np.zeros(200)) == pytest.approx(100 / 9, rel=1e-9)


def test_mean_y_difference_in_millivolts_either_order():
    y = np.linspace(-0.1, 0.1, 200)
    assert mean_y_diff_mv([y + 0.012], y) == pytest.approx(12.0, rel=1e-9)
    assert mean_y_diff_mv([y - 0.012], y) == pytest.approx(12.0, rel=1e-9)
    assert mean_y_diff_mv([y, y + 0.02], y) == pytest.approx(10.0, rel=1e-9)


def test_distribution_distance_known_answers():
    y = np.linspace(0.0, 1.0, 200)
    assert distribution_distance([y, y], y) == pytest.approx(0.0, abs=1e-12)
    assert distribution_distance([y + 2.0], y) == pytest.approx(1.0)
    # a shift by a quarter of a uniform range moves the distribution by a quarter
    assert distribution_distance([y + 0.25], y) == pytest.approx(0.25, abs=0.01)
    assert distribution_distance([y], y + 0.25) == pytest.approx(0.25, abs=0.01)


def test_garbled_inputs_fail():
    y = np.zeros(200)
    with pytest.raises(MeasurementError):
        mean_y_diff_mv([], y)
    with pytest.raises(MeasurementError):
        mean_y_diff_mv([np.zeros(199)], y)
    with pytest.raises(MeasurementError):
        distribution_distance([np.full(200, np.nan)], y)
    with pytest.raises(MeasurementError):
        mean_code_diff_pct([codes_with_mean(0.1)], np.zeros((2, 100)))
    with pytest.raises(MeasurementError):
        mean_code_diff_pct([codes_with_mean(0.1), np.zeros(10)], codes_with_mean(0.1))
