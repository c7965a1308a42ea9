# RC tuning record tests
import numpy as np
import pytest

from measure.rc_post import code_at, main, resistance, step_capacitance
from measure.spectrum import MeasurementError

VDD = 1.8
STEP = 100e-9


def capacitor_record(cap, swing=0.2, ramp=20e-9):
    """Bottom plate ramped by swing over ramp, the held top plate giving C*dV/dt."""
    time = np.linspace(0, 200e-9, 4001)
    bottom = 0.8 + swing * np.clip((time - STEP) / ramp, 0, 1)
    current = cap * np.gradient(bottom, time)
    return time, bottom, current


def test_capacitance_known():
    print("reading a 2.34 pF bank from its step charge")
    time, bottom, current = capacitor_record(2.34e-12)
    assert step_capacitance(time, bottom, current, STEP, 50e-9) == pytest.approx(2.34e-12, rel=1e-3)


def test_capacitance_scales():
    time, bottom, small = capacitor_record(1e-12)
    _, _, large = capacitor_record(2e-12)
    ratio = step_capacitance(time, bottom, large, STEP, 50e-9) / step_capacitance(time, bottom, small, STEP, 50e-9)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_reversed_current_fails():
    time, bottom, current = capacitor_record(1e-12)
    with pytest.raises(MeasurementError):
        step_capacitance(time, bottom, -current, STEP, 50e-9)


def test_missing_step_fails():
    time, bottom, current = capacitor_record(1e-12, swing=0.0)
    with pytest.raises(MeasurementError):
        step_capacitance(time, bottom, current, STEP, 50e-9)


def test_resistance_known_and_sign():
    print("reading a 38.6 kohm resistor and its current")
    time = np.linspace(0, 200e-9, 401)
    drive = np.full_like(time, 1.0)
    held = np.full_like(time, 0.9)
    current = np.full_like(time, 0.1 / 38.6e3)
    assert resistance(time, drive, held, current, 80e-9, 99e-9) == pytest.approx(38.6e3, rel=1e-6)
    with pytest.raises(MeasurementError):
        resistance(time, drive, held, -current, 80e-9, 99e-9)


def test_code_msb_first():
    time = np.linspace(0, 1e-6, 11)
    high, low = np.full_like(time, VDD), np.zeros_like(time)
    assert code_at(time, [high, low, low], 0.5e-6, VDD) == 4
    assert code_at(time, [low, high, high], 0.5e-6, VDD) == 3


def test_code_between_levels_fails():
    time = np.linspace(0, 1e-6, 11)
    middle = np.full_like(time, VDD / 2)
    with pytest.raises(MeasurementError):
        code_at(time, [middle, middle, middle], 0.5e-6, VDD)


def write_record(path, cap, res, code_bits):
    time, bottom, current = capacitor_record(cap)
    bits = [np.full_like(time, VDD * b) for b in code_bits]
    columns = [time, *bits, np.full_like(time, 1.0), np.full_like(time, 0.9),
               np.full_like(time, 0.1 / res), bottom, np.full_like(time, 0.9), current]
    names = ["time", "v(rc2)", "v(rc1)", "v(rc0)", "v(rdrive)", "v(rsum)", "i(vrsum)",
             "v(bot)", "v(top)", "i(vtop)"]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_residual(tmp_path, monkeypatch, capsys):
    print("running the post-processing on a record 10 % over design")
    values = tmp_path / "values.spice"
    values.write_text(".param r_in=40000 r_g=1 c1=2e-12\n")
    write_record(tmp_path / "rctune.txt", 2.2e-12, 40e3, [1, 0, 0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["--values", str(values), "--step", str(STEP)]) == 0
    out = capsys.readouterr().out
    assert "rc_code = 4" in out
    residual = float(out.split("rc_residual_pct = ")[1].split()[0])
    assert residual == pytest.approx(10.0, abs=0.05)


def test_main_garbled_record_fails(tmp_path, monkeypatch):
    values = tmp_path / "values.spice"
    values.write_text(".param r_in=40000 c1=2e-12\n")
    (tmp_path / "rctune.txt").write_text("time v(rc2)\n1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main(["--values", str(values), "--step", str(STEP)])
