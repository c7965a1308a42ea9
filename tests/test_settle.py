# Bias settling measurement tests
import numpy as np
import pytest

from measure.settle_post import absolute_settle, main, relative_settle
from measure.spectrum import MeasurementError

TAU_FAST = 0.1e-6
TAU_SLOW = 0.3e-6


def record(tmp_path, slow_current=-4e-6, drift=0.0):
    time = np.linspace(0, 6e-6, 6001)
    fast = -12e-6 * (1 - np.exp(-time / TAU_FAST))
    slow = slow_current * (1 - np.exp(-time / TAU_SLOW)) + drift * time
    big = -80e-6 * (1 - np.exp(-time / TAU_FAST))
    vcn = 1.0 * (1 - np.exp(-time / TAU_FAST))
    vcp = 0.26 + 1.54 * np.exp(-time / TAU_FAST)
    path = tmp_path / "bias_settle.txt"
    with open(path, "w") as f:
        f.write("time dac1 dac2 dac0 v(xq.vcn) v(xq.vcp)\n")
        for row in zip(time, fast, slow, big, vcn, vcp):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def test_relative_settle_picks_the_slowest():
    print("checking that the slowest current sets the settling time")
    time = np.linspace(0, 6e-6, 6001)
    fast = 5e-6 * (1 - np.exp(-time / TAU_FAST))
    slow = -3e-6 * (1 - np.exp(-time / TAU_SLOW))
    expected = TAU_SLOW * np.log(1 / 0.002)
    for waves in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        assert relative_settle(time, waves, 0.002, 50e-9) == pytest.approx(expected, rel=0.01)
    # a tolerance twice as wide takes one ln 2 of tau less
    wider = relative_settle(time, {"slow": slow}, 0.004, 50e-9)
    assert expected - wider == pytest.approx(TAU_SLOW * np.log(2), rel=0.02)


def test_absolute_settle_on_a_falling_gate():
    time = np.linspace(0, 6e-6, 6001)
    gate = 0.26 + 1.54 * np.exp(-time / TAU_FAST)
    expected = TAU_FAST * np.log(1.54 / 0.005)
    assert absolute_settle(time, {"vcp": gate}, 0.005, 50e-9) == pytest.approx(expected, rel=0.02)


def test_drifting_or_missing_records_fail(tmp_path):
    time = np.linspace(0, 6e-6, 6001)
    drifting = -4e-6 * (1 + 0.01 * time / 6e-6)
    with pytest.raises(MeasurementError):
        relative_settle(time, {"dac2": drifting}, 0.002, 50e-9)
    with pytest.raises(MeasurementError):
        relative_settle(time, {"dac2": np.zeros_like(time)}, 0.002, 50e-9)
    with pytest.raises(MeasurementError):
        main(["--record", str(tmp_path / "absent.txt")])


def test_main_prints_the_worst(tmp_path, capsys, monkeypatch):
    path = record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--record", path.name]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["bias_settle_us"]) == pytest.approx(TAU_SLOW * np.log(500) * 1e6, rel=0.01)
    assert float(figures["dac1_settle_us"]) == pytest.approx(TAU_FAST * np.log(500) * 1e6, rel=0.02)
