# S/H step extraction tests
import numpy as np
import pytest

from measure.sh_post import held_steps, slave_errors
from measure.spectrum import MeasurementError

PERIOD = 15.625e-9


def record(gain, tau, values):
    """An S/H that takes each sampled value with a first-order settle after its edge."""
    time = np.linspace(0, (len(values) + 1) * PERIOD, 20000)
    inp = np.zeros_like(time)
    out = np.zeros_like(time)
    held = 0.0
    for k, value in enumerate(values):
        edge = (k + 1) * PERIOD
        inp[(time >= edge - 0.6 * PERIOD) & (time < edge + 0.4 * PERIOD)] = value
        now = (time >= edge) & (time < edge + PERIOD)
        target = gain * value
        out[now] = target + (held - target) * np.exp(-(time[now] - edge) / tau)
        held = target
    edges = (1 + np.arange(len(values))) * PERIOD + 0.05e-9
    return time, out, inp, edges


def test_gain_and_settling_known():
    print("checking held gain and settling on a first-order S/H")
    time, out, inp, edges = record(0.98, 1e-9, [0.25, -0.25, 0.1, 0.28])
    gains, settles = held_steps(time, out, inp, edges[:3], PERIOD)
    assert gains == pytest.approx(-0.02, abs=1e-3)
    # 0.5 % of the step is reached after tau * ln(200)
    assert np.max(settles) == pytest.approx(1e-9 * np.log(200), rel=0.05)


def test_slow_settling_reads_longer():
    _, out_fast, inp, edges = record(1.0, 0.5e-9, [0.25, -0.25, 0.1])
    time, out_slow, inp, edges = record(1.0, 1.0e-9, [0.25, -0.25, 0.1])
    fast = np.max(held_steps(time, out_fast, inp, edges[:2], PERIOD)[1])
    slow = np.max(held_steps(time, out_slow, inp, edges[:2], PERIOD)[1])
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_dead_output_raises():
    time, out, inp, edges = record(1.0, 1e-9, [0.25, -0.25])
    with pytest.raises(MeasurementError):
        held_steps(time, np.zeros_like(out), inp, edges[:1], PERIOD)


def test_slave_error_at_half_period():
    print("checking the slave's remaining error at the falling edge")
    values = [0.25, -0.25, 0.1]
    for tau in (1e-9, 2e-9):
        time, out, inp, edges = record(1.0, tau, values)
        master = np.zeros_like(time)
        for k, value in enumerate(values):
            master[time >= (k + 1) * PERIOD] = value
        errors = slave_errors(time, out, master, edges, PERIOD)
        expected = np.exp(-(PERIOD / 2 - 0.05e-9 - 0.1e-9) / tau)
        assert np.max(errors) == pytest.approx(expected, rel=0.05)
    # a slave twice as slow leaves far more than twice the error
    assert expected > 20 * np.exp(-(PERIOD / 2 - 0.15e-9) / 1e-9)
    with pytest.raises(MeasurementError):
        slave_errors(time, out, np.zeros_like(out) + out[0], edges[:1], PERIOD)
