# Trip point extraction tests
import numpy as np
import pytest

from measure.cal_post import trip_point
from measure.spectrum import MeasurementError

PERIOD = 15.625e-9
VDD = 1.8


def ramp_record(trip, start=-0.006, stop=0.006, cycles=48, direction=1):
    """A comparator with a given trip point deciding at each edge on a rising ramp."""
    edges = 1e-9 + np.arange(cycles + 1) * PERIOD
    time = np.linspace(0, edges[-1] + PERIOD, 20 * (cycles + 2))
    level = np.interp(time, [edges[0], edges[-1]], [start, stop])
    decided = np.interp(edges, time, level) > trip
    if direction < 0:
        decided = ~decided
    out = np.zeros_like(time)
    for k, edge in enumerate(edges):
        out[(time >= edge + 1e-9)] = VDD * decided[k]
    return time, edges, out, level


def test_trip_found_within_half_a_step():
    print("checking trip points on synthetic ramps")
    step = 0.012 / 48
    for trip in (-0.0041, 0.0, 0.0023):
        time, edges, out, level = ramp_record(trip)
        got = trip_point(time, edges, out, level, VDD, 0.45 * PERIOD)
        assert abs(got - trip) <= step / 2 + 1e-9, (trip, got)


def test_sign_of_the_trip_is_kept():
    time, edges, out, level = ramp_record(0.004)
    assert trip_point(time, edges, out, level, VDD, 0.45 * PERIOD) > 0.003
    time, edges, out, level = ramp_record(-0.004)
    assert trip_point(time, edges, out, level, VDD, 0.45 * PERIOD) < -0.003


def test_trip_outside_window_or_inverted_output_raises():
    time, edges, out, level = ramp_record(0.009)
    with pytest.raises(MeasurementError):
        trip_point(time, edges, out, level, VDD, 0.45 * PERIOD)
    time, edges, out, level = ramp_record(0.0, direction=-1)
    with pytest.raises(MeasurementError):
        trip_point(time, edges, out, level, VDD, 0.45 * PERIOD)


def test_chattering_output_raises():
    time, edges, out, level = ramp_record(0.0)
    out[(time > edges[40]) & (time < edges[42])] = 0.0
    with pytest.raises(MeasurementError):
        trip_point(time, edges, out, level, VDD, 0.45 * PERIOD)
