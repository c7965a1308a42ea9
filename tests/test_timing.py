"""Tests of the comparator timing measurements."""

import numpy as np
import pytest

from measure.timing import (
    MeasurementError,
    clock_to_output,
    crossings,
    kickback,
    qdelay_report,
    read_wrdata,
    worst,
)

PERIOD = 15.625e-9
VDD = 1.8
STEP = 10e-12


def clock_trace(edges, time):
    """Clock high for half a period after each rising edge, 100 ps slopes."""
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / 100e-12 + 0.5, 0, 1)
        fall = np.clip((time - start - PERIOD / 2) / 100e-12 + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return value


def output_trace(time, switch, rising):
    """Output that moves at time switch with a 50 ps slope."""
    step = np.clip((time - switch) / 50e-12 + 0.5, 0, 1)
    return VDD * (step if rising else 1 - step)


def record(delay, rising):
    time = np.arange(0, 2e-9 + PERIOD + 12e-9, STEP)
    edges = [2e-9, 2e-9 + PERIOD]
    clock = clock_trace(edges, time)
    output = output_trace(time, edges[1] + delay, rising)
    return time, clock, output


def write_record(path, delay, rising, kick=0.0):
    time, clock, output = record(delay, rising)
    y = np.full_like(time, 0.25)
    tap = np.full_like(time, 0.001)
    edge = 2e-9 + PERIOD
    tap += kick * np.exp(-np.clip(time - edge, 0, None) / 200e-12) * (time >= edge)
    columns = np.column_stack([time, clock, output, y, tap])
    header = "time v(clk) v(q) v(yp)-v(yn) v(a)"
    np.savetxt(path, columns, header=header, comments="")


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.75])


@pytest.mark.parametrize("rising", [True, False])
def test_delay_known_answer(rising):
    time, clock, output = record(0.4e-9, rising)
    delay = clock_to_output(time, clock, output, "rise" if rising else "fall")
    assert delay == pytest.approx(0.4e-9, abs=5e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_slow_decision_reads_its_whole_delay(rising):
    print("timing a decision 7 ns after the clock")
    time, clock, output = record(7e-9, rising)
    delay = clock_to_output(time, clock, output, "rise" if rising else "fall")
    assert delay == pytest.approx(7e-9, abs=5e-12)


def test_delay_catches_factor_of_two():
    short = clock_to_output(*record(0.4e-9, True), "rise")
    long = clock_to_output(*record(0.8e-9, True), "rise")
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_delay_rejects_swapped_edge():
    time, clock, output = record(0.4e-9, True)
    with pytest.raises(MeasurementError):
        clock_to_output(time, clock, output, "fall")


def test_delay_rejects_missing_transition():
    time, clock, _ = record(0.4e-9, True)
    with pytest.raises(MeasurementError):
        clock_to_output(time, clock, np.zeros_like(time), "rise")


def test_delay_rejects_output_that_returns():
    time, clock, output = record(0.4e-9, True)
    output = output - output_trace(time, 2e-9 + PERIOD + 2e-9, True)
    with pytest.raises(MeasurementError):
        clock_to_output(time, clock, output, "rise")


def test_delay_rejects_still_clock():
    time, _, output = record(0.4e-9, True)
    with pytest.raises(MeasurementError):
        clock_to_output(time, np.zeros_like(time), output, "rise")


def test_delay_rejects_garbled_trace():
    time, clock, output = record(0.4e-9, True)
    output[100] = np.nan
    with pytest.raises(MeasurementError):
        clock_to_output(time, clock, output, "rise")
    with pytest.raises(MeasurementError):
        clock_to_output(time[::-1], clock, output, "rise")


def test_worst_in_both_orders():
    assert worst({"a": 0.3, "b": 0.9}) == ("b", 0.9)
    assert worst({"b": 0.9, "a": 0.3}) == ("b", 0.9)
    assert worst({"a": 0.9, "b": 0.3}) == ("a", 0.9)


def test_worst_rejects_empty_and_missing():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": 0.3, "b": float("nan")})
    with pytest.raises(MeasurementError):
        worst({"a": None})


def test_kickback_known_answer():
    time = np.arange(0, 4e-9, STEP)
    trace = np.where(time > 2e-9, 0.003 * np.exp(-(time - 2e-9) / 1e-10), 0.0)
    assert kickback(time, trace, 2e-9) == pytest.approx(0.003, rel=0.1)


def test_qdelay_report_picks_worst(tmp_path):
    delays = {"0_rise": 0.3e-9, "0_fall": 0.5e-9, "1_rise": 0.35e-9,
              "1_fall": 0.45e-9, "2_rise": 0.9e-9, "2_fall": 0.4e-9}
    for name, delay in delays.items():
        write_record(tmp_path / f"qdelay_{name}.txt", delay, name.endswith("rise"),
                     kick=0.002 if name == "1_fall" else 0.0)
    found, _, taps = qdelay_report(tmp_path)
    assert worst(found)[0] == "2_rise"
    assert worst(found)[1] == pytest.approx(0.9e-9, abs=5e-12)
    assert worst(taps)[1] == pytest.approx(0.002, rel=0.1)


def test_qdelay_report_rejects_missing_and_garbled(tmp_path):
    write_record(tmp_path / "qdelay_0_rise.txt", 0.3e-9, True)
    with pytest.raises(MeasurementError):
        qdelay_report(tmp_path, comparators=(0,))
    (tmp_path / "qdelay_0_fall.txt").write_text("time v(clk) v(q)\n0 1 x\n")
    with pytest.raises(MeasurementError):
        qdelay_report(tmp_path, comparators=(0,))
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
