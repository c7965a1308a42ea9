# Block record fit tests
import numpy as np
import pytest

from measure import fits
from measure.spectrum import MeasurementError

FREQ = np.geomspace(1e4, 1e10, 121)


def test_gain_and_gbw_of_one_pole():
    print("checking DC gain and GBW of a one-pole op-amp")
    mag = np.abs(1000.0 / (1 + 1j * FREQ / 1e6))
    gain, gbw = fits.gain_and_gbw(FREQ, mag)
    assert gain == pytest.approx(1000.0, rel=1e-3)
    assert gbw == pytest.approx(1e9, rel=0.01)


def test_gain_below_one_fails():
    with pytest.raises(MeasurementError):
        fits.gain_and_gbw(FREQ, np.full_like(FREQ, 0.5))


def test_pole_frequency_and_plateau():
    print("checking the closed-loop pole of a low-pass response")
    mag = np.abs(1.2 / (1 + 1j * FREQ / 200e6))
    plateau, pole = fits.pole_frequency(FREQ, mag, 1e6)
    assert plateau == pytest.approx(1.2, rel=1e-3)
    assert pole == pytest.approx(200e6, rel=0.01)


def test_leaky_integrator_capacitance():
    leak, resistance, cap = 1e6, 31.3e3, 0.5e-12
    mag = (leak / resistance) / np.abs(1 + 2j * np.pi * FREQ * leak * cap)
    assert fits.leaky_integrator_capacitance(FREQ, mag, resistance, leak, 1e6) == pytest.approx(cap, rel=1e-3)
    with pytest.raises(MeasurementError):
        fits.leaky_integrator_capacitance(FREQ, mag * 100, resistance, leak, 1e4)


def test_band_density_flat_and_flicker():
    print("checking the in-band noise density")
    freq = np.geomspace(1e3, 2e7, 200)
    flat = np.full_like(freq, 100e-9)
    assert fits.band_density(freq, flat, 1e4, 2e6) == pytest.approx(100e-9, rel=1e-3)
    # S^2 = a^2 (1 + fc/f) integrates to a^2 (B + fc ln(f2/f1))
    corner = 1e5
    density = 100e-9 * np.sqrt(1 + corner / freq)
    expected = 100e-9 * np.sqrt(1 + corner * np.log(2e6 / 1e4) / (2e6 - 1e4))
    assert fits.band_density(freq, density, 1e4, 2e6) == pytest.approx(expected, rel=0.01)


def test_band_density_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        fits.band_density(FREQ, np.ones_like(FREQ), 1e3, 2e6)


def test_garbled_sweep_fails():
    y = np.abs(1000.0 / (1 + 1j * FREQ / 1e6))
    y[40] = np.nan
    with pytest.raises(MeasurementError):
        fits.gain_and_gbw(FREQ, y)
    with pytest.raises(MeasurementError):
        fits.gain_and_gbw(FREQ[::-1], np.abs(1000.0 / (1 + 1j * FREQ / 1e6)))
    with pytest.raises(MeasurementError):
        fits.gain_and_gbw(FREQ[:2], np.array([10.0, 0.1]))


def test_linear_zero():
    assert fits.linear_zero(0.0, -0.5, 0.004, 1.5) == pytest.approx(0.001)
    with pytest.raises(MeasurementError):
        fits.linear_zero(0.0, 1.0, 0.004, 1.0)


def test_edge_direction_is_kept():
    print("checking that a rising and a falling edge are told apart")
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9) * 1.8
    assert fits.edge_time(time, wave, 0.9, 0) == pytest.approx(2.5e-9, rel=1e-3)
    assert fits.edge_time(time, wave, 0.9, 0, rising=False) == pytest.approx(7.5e-9, rel=1e-3)
    with pytest.raises(MeasurementError):
        fits.edge_time(time, wave, 0.9, 8e-9)


def test_approach_time_of_first_order():
    time = np.linspace(0, 8e-9, 4001)
    wave = 0.25 * (1 - np.exp(-(time - 1e-9) / 1.5e-9))
    wave[time < 1e-9] = 0.0
    assert fits.approach_time(time, wave, 1e-9, 8e-9, 0.25) == pytest.approx(1.5e-9, rel=0.01)


def test_unit_currents_recovered():
    units = np.array([[1.00e-6, 2.0e-6], [1.01e-6, 2.02e-6], [0.99e-6, 1.98e-6]])
    full = 2 * units.sum(axis=0)
    turned = np.array([full - 4 * units[j] for j in range(3)])
    assert fits.unit_currents(full, turned) == pytest.approx(units, rel=1e-9)
    with pytest.raises(MeasurementError):
        fits.unit_currents(full, turned[:2])


def test_rms_agreement_both_orders():
    print("checking the RMS agreement in both orders")
    base = np.sin(np.arange(200) * 0.3)
    assert fits.rms_agreement_pct(1.1 * base, base) == pytest.approx(10.0, rel=1e-6)
    assert fits.rms_agreement_pct(base, 1.1 * base) == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-6)
    assert fits.rms_agreement_pct(0.5 * base, base) == pytest.approx(50.0, rel=1e-6)


def test_rms_agreement_bad_records_fail():
    with pytest.raises(MeasurementError):
        fits.rms_agreement_pct(np.ones(200), np.zeros(200))
    with pytest.raises(MeasurementError):
        fits.rms_agreement_pct(np.ones(200), np.ones(199))
    with pytest.raises(MeasurementError):
        fits.rms_agreement_pct(np.full(200, np.nan), np.ones(200))


def test_unleak_restores_the_plateau():
    corner = 300e3
    x = FREQ / corner
    mag = 1.15 * np.abs(1j * x / (1 + 1j * x)) / np.abs(1 + 1j * FREQ / 200e6)
    plateau, pole = fits.pole_frequency(FREQ, fits.unleak(FREQ, mag, corner), 1e6)
    assert plateau == pytest.approx(1.15 / abs(1 + 1j * 1e6 / 200e6), rel=1e-3)
    assert pole == pytest.approx(200e6, rel=0.01)
