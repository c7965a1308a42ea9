# Two-tone STF post-processing tests
import numpy as np
import pytest

from measure.spectrum import MeasurementError
from measure.stf_post import stf_ratio_db, tone_power

LENGTH = 768


def two_tones(low, high, bin_in=7, bin_out=85):
    n = np.arange(LENGTH)
    return low * np.sin(2 * np.pi * bin_in * n / LENGTH + 0.3) + high * np.sin(2 * np.pi * bin_out * n / LENGTH + 1.1)


def test_known_ratio_in_both_orders():
    print("checking a tone 6 dB over its partner, and the other way round")
    assert stf_ratio_db(two_tones(0.1, 0.2), 7, 85) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert stf_ratio_db(two_tones(0.2, 0.1), 7, 85) == pytest.approx(-20 * np.log10(2), abs=1e-6)


def test_quantized_codes_read_near_the_tones():
    print("checking the ratio on a four-level record with noise")
    rng = np.random.default_rng(5)
    levels = np.array([-1.0, -1 / 3, 1 / 3, 1.0])
    wave = two_tones(0.2, 0.3, bin_out=91) + 0.2 * rng.standard_normal(LENGTH)
    codes = levels[np.searchsorted([-2 / 3, 0.0, 2 / 3], wave)]
    assert stf_ratio_db(codes, 7, 91) == pytest.approx(20 * np.log10(1.5), abs=1.0)


def test_garbled_or_short_records_fail():
    with pytest.raises(MeasurementError):
        tone_power(np.ones(10), 3)
    with pytest.raises(MeasurementError):
        tone_power(np.full(LENGTH, np.nan), 7)
    with pytest.raises(MeasurementError):
        tone_power(two_tones(0.1, 0.1), LENGTH // 2)
    with pytest.raises(MeasurementError):
        stf_ratio_db(two_tones(0.1, 0.1), 7, 8)
    with pytest.raises(MeasurementError):
        stf_ratio_db(np.zeros(LENGTH), 7, 85)
