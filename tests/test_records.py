# Record reading, release, DC error and settling tests
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure.dc_post import dc_error_pct, settle_time, sinc_weights, weighted_mean
from measure.mod_post import codes_after_release, read_record, release_time
from measure.spectrum import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
from loop import Loop, simulate  # noqa: E402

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
    print("checking the DC error of constant and split code records")
    codes = np.full(200, 1 / 3)
    assert dc_error_pct(codes, 0.125) == pytest.approx(20.8333, abs=1e-3)
    assert dc_error_pct(-codes, 0.125) == pytest.approx(45.8333, abs=1e-3)
    # the weights are symmetric, so two equal halves average to their midpoint
    split = np.concatenate([np.full(100, 1.0), np.full(100, -1 / 3)])
    assert weighted_mean(split) == pytest.approx(1 / 3, abs=1e-12)
    assert weighted_mean(split[::-1]) == pytest.approx(1 / 3, abs=1e-12)


def test_dc_error_weights_the_middle():
    print("checking that the window ends weigh less than its middle")
    weights = sinc_weights(200)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[99] == pytest.approx(100 * weights[0], rel=1e-9)
    assert weights[99] == pytest.approx(weights[100])
    assert weights[0] == pytest.approx(weights[199])
    # one full-scale code at the middle moves the estimate 100 times more than at an end
    middle = np.zeros(200)
    middle[99] = 1.0
    end = np.zeros(200)
    end[0] = 1.0
    assert weighted_mean(middle) == pytest.approx(100 * weighted_mean(end))


def test_dc_error_refuses_bad_records():
    for codes in ([], [0.1, np.nan] * 100, np.zeros((10, 20))):
        with pytest.raises(MeasurementError):
            dc_error_pct(codes, 0.125)
    with pytest.raises(MeasurementError):
        dc_error_pct([0.125], 0.125)


def test_dc_estimate_on_the_sampled_loop():
    print("running the sampled loop at 1/8 of full scale from rest")
    coefficients = tomllib.loads(Path("design/coefficients.toml").read_text())
    loop = Loop(**coefficients["loop"])
    codes, _, _, _ = simulate(loop, np.full(2 * 20200, 0.125))
    long_run = np.mean(codes[200:])
    window = codes[:200]
    print(f"long-run mean {long_run:+.5f}, plain {np.mean(window):+.5f}, "
          f"weighted {weighted_mean(window):+.5f}")
    assert abs(weighted_mean(window) - long_run) < 0.001

    # The NTF zeros sit at 0.02 fs rather than at DC, so 200 codes leave about 0.1 % of
    # full scale rms under any weighting. Three times that must stay inside the 0.5 %
    # that the DC error budget gives the averaging residue, and the plain mean strays
    # further
    plain, weighted = [], []
    for start in range(0, 20000 - 200, 487):
        part = codes[start:start + 200]
        plain.append(np.mean(part) - long_run)
        weighted.append(weighted_mean(part) - long_run)
    plain_rms = np.sqrt(np.mean(np.square(plain)))
    weighted_rms = np.sqrt(np.mean(np.square(weighted)))
    print(f"over {len(plain)} windows: plain {plain_rms:.5f}, weighted {weighted_rms:.5f} rms")
    assert 3 * weighted_rms < 0.005
    assert plain_rms > 2 * weighted_rms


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
