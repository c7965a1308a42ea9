# Spectrum and code decoding tests
import numpy as np
import pytest

from measure.spectrum import MeasurementError, decode_thermometer, sample_bits, sndr_db

LENGTH = 512
BIN = 5
BAND = 16


def tone_with_noise(snr_db, seed=1):
    rng = np.random.default_rng(seed)
    n = np.arange(LENGTH)
    tone = np.sin(2 * np.pi * BIN * n / LENGTH)
    # white noise whose in-band share gives the wanted SNR
    band_fraction = (BAND - 1 - 5) / (LENGTH / 2)
    noise_rms = np.sqrt(0.5 / 10 ** (snr_db / 10) / band_fraction)
    return tone + rng.normal(0, noise_rms, LENGTH)


def test_known_snr_within_two_db():
    print("checking SNDR of a tone in white noise")
    for target in (30.0, 45.0):
        got = np.mean([sndr_db(tone_with_noise(target, s), BIN, BAND) for s in range(20)])
        assert abs(got - target) < 2.0, (target, got)


def test_amplitude_factor_of_two_moves_six_db():
    rng = np.random.default_rng(3)
    n = np.arange(LENGTH)
    noise = rng.normal(0, 0.01, LENGTH)
    one = sndr_db(np.sin(2 * np.pi * BIN * n / LENGTH) + noise, BIN, BAND)
    two = sndr_db(2 * np.sin(2 * np.pi * BIN * n / LENGTH) + noise, BIN, BAND)
    assert abs((two - one) - 6.02) < 0.1


def test_out_of_band_noise_is_ignored():
    n = np.arange(LENGTH)
    tone = np.sin(2 * np.pi * BIN * n / LENGTH)
    hf = 0.5 * np.sin(2 * np.pi * 200 * n / LENGTH)
    rng = np.random.default_rng(5)
    small = rng.normal(0, 1e-3, LENGTH)
    assert sndr_db(tone + small + hf, BIN, BAND) > sndr_db(tone + 10 * small, BIN, BAND) + 15


def test_wrong_tone_bin_reads_low():
    x = tone_with_noise(40.0)
    assert sndr_db(x, BIN + 4, BAND) < 0


def test_garbled_records_raise():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(10), BIN, BAND)
    with pytest.raises(MeasurementError):
        sndr_db(np.full(LENGTH, np.nan), BIN, BAND)
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(LENGTH), BIN, BAND)
    with pytest.raises(MeasurementError):
        sndr_db(tone_with_noise(40.0), 300, BAND)


def test_thermometer_decoding():
    bits = np.array([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]])
    assert decode_thermometer(bits).tolist() == pytest.approx([-1, -1 / 3, 1 / 3, 1])
    with pytest.raises(MeasurementError):
        decode_thermometer(np.array([[0, 1, 0]]))
    with pytest.raises(MeasurementError):
        decode_thermometer(np.array([1, 0, 0]))


def test_sampling_reads_the_right_edge():
    time = np.linspace(0, 10e-9, 1001)
    rising = np.where(time > 4e-9, 1.8, 0.0)
    falling = np.where(time > 6e-9, 0.0, 1.8)
    got = sample_bits(time, [rising, falling], [3e-9, 5e-9, 7e-9], 1.8)
    assert got[:, 0].tolist() == [0, 1, 1]
    assert got[:, 1].tolist() == [1, 1, 0]


def test_sampling_fails_on_undecided_or_missing_data():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        sample_bits(time, [np.full(11, 0.9)], [5e-9], 1.8)
    with pytest.raises(MeasurementError):
        sample_bits(time, [np.zeros(11)], [12e-9], 1.8)
    with pytest.raises(MeasurementError):
        sample_bits(time[::-1], [np.zeros(11)], [5e-9], 1.8)
