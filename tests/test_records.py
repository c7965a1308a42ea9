# Record reading, release, DC error and settling tests
import numpy as np
import pytest

from measure.dc_post import dc_error_pct, settle_time
from measure.mod_post import codes_after_release, read_record, release_time
from measure.spectrum import MeasurementError

PERIOD = 15.625e-9
DELAY = 1e-9
VDD = 1.8


def write_record(path, codes, release_cycle, cycles):
    """A record whose comparators give the wanted codes from the first edge after release."""
    time = np.arange(0, (cycles + 1) * PERIOD, PERIOD / 20)
    q = np.zeros((len(time), 3))
    levels = {-1.0: (0, 0, 0), -1 / 3: (1, 0, 0), 1 / 3: (1, 1, 0), 1.0: (1, 1, 1)}
    release = DELAY + release_cycle * PERIOD + 0.6 * PERIOD
    first = release_cycle + 1
    for k, code in enumerate(codes):
        edge = DELAY + (first + k) * PERIOD
        now = (time >= edge + 2e-9) & (time < edge + PERIOD + 2e-9)
        q[now] = levels[min(levels, key=lambda x: abs(x - code))]
    rst1 = np.where(time < release, VDD, 0.0)
    rows = np.column_stack([time, VDD * q, rst1])
    with open(path, "w") as f:
        f.write("time v(q0) v(q1) v(q2) v(rst1)\n")
        for row in rows:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return release


def test_codes_start_at_first_edge_after_release(tmp_path):
    print("checking the sampled codes of a written record")
    codes = [1.0, -1 / 3, 1 / 3, -1.0] * 4
    release = write_record(tmp_path / "r.txt", codes, 10, 40)
    header, data = read_record(tmp_path / "r.txt")
    got, seen = codes_after_release(header, data, PERIOD, DELAY, len(codes), VDD)
    assert seen == pytest.approx(release, abs=PERIOD / 20)
    assert got == pytest.approx(codes)


def test_record_too_short_or_garbled_raises(tmp_path):
    write_record(tmp_path / "r.txt", [1.0] * 4, 10, 16)
    header, data = read_record(tmp_path / "r.txt")
    with pytest.raises(MeasurementError):
        codes_after_release(header, data, PERIOD, DELAY, 64, VDD)
    (tmp_path / "bad.txt").write_text("time v(q0)\n1 2\n3 x\n4 5\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "bad.txt")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "missing.txt")


def test_never_released_raises():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        release_time(time, np.full(100, VDD), VDD)


def test_dc_error_sign_and_scale():
    codes = np.array([1 / 3] * 3 + [-1 / 3] * 5)
    # mean -1/12 against +1/8 is 20.83 % of full scale
    assert dc_error_pct(codes, 0.125) == pytest.approx(20.8333, abs=1e-3)
    assert dc_error_pct(-codes, 0.125) == pytest.approx(4.1667, abs=1e-3)
    with pytest.raises(MeasurementError):
        dc_error_pct([], 0.125)


def test_settle_time_picks_the_slowest_wave():
    time = np.linspace(0, 4e-6, 4001)
    fast = 0.9 - 0.9 * np.exp(-time / 0.1e-6)
    slow = 0.9 - 0.9 * np.exp(-time / 0.4e-6)
    both = {"fast": fast, "slow": slow}
    expected = 0.4e-6 * np.log(0.9 / 0.05)
    assert settle_time(time, both, 0.9, 0.05) == pytest.approx(expected, rel=0.01)
    assert settle_time(time, {"slow": slow, "fast": fast}, 0.9, 0.05) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasurementError):
        settle_time(time, {"stuck": np.zeros_like(time)}, 0.9, 0.05)


def test_settle_time_reads_the_period_average():
    period = 15.625e-9
    time = np.linspace(0, 4e-6, 40001)
    settling = 0.9 - 0.9 * np.exp(-time / 0.4e-6)
    ripple = 0.08 * np.cos(2 * np.pi * time / period)
    expected = 0.4e-6 * np.log(0.9 / 0.05)
    got = settle_time(time, {"sh": settling + ripple}, 0.9, 0.05, period=period)
    assert got == pytest.approx(expected, rel=0.03)
    with pytest.raises(MeasurementError):
        settle_time(time, {"sh": settling + ripple}, 0.9, 0.05)
