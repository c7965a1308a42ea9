# Overload recovery tests
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import recovery as rec
from measure.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
from loop import Loop, simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 5 / 512
TONE = 0.5
START = 82
LENGTH = 600
PERIOD = 15.625e-9
DELAY = 1e-9
VDD = 1.8


def tone_record(step=0.0, step_length=0, sign=1):
    """Input with a burst over [32, START) and a tone after it; codes follow the tone
    with an error of step for step_length samples after the burst."""
    n = np.arange(LENGTH)
    u = TONE * np.sin(2 * np.pi * FREQ * n)
    u[32:START] = 2.0 * sign
    codes = u.copy()
    codes[32:START] = sign
    codes[START:START + step_length] += step * sign
    return codes, u


def settle_after(step):
    """Samples after a step's last sample until the sinc-squared tail is within 1 %:
    the weight beyond offset d is (h - 1 - d)(h - d) / 2 / h^2 of the window."""
    h = rec.HALF_LENGTH
    return next(d for d in range(h) if step * (h - 1 - d) * (h - d) / 2 / h ** 2 < rec.THRESHOLD)


def test_clean_tone_recovers_at_once():
    print("a tone with no error after the burst")
    codes, u = tone_record()
    result = rec.recovery(codes, u, FREQ, TONE)
    assert result["burst_end"] == START
    assert result["recovery_cycles"] == 0
    assert abs(result["tone_gain_db"]) < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_known_recovery_point_either_sign(sign):
    print("an error of 0.3 of full scale for 40 samples after the burst")
    codes, u = tone_record(0.3, 40, sign)
    result = rec.recovery(codes, u, FREQ, TONE)
    assert settle_after(0.3) == 24
    assert result["recovery_cycles"] == 40 + 24


def test_recovery_tracks_the_error_length_and_noise():
    rng = np.random.default_rng(7)
    short, u = tone_record(0.3, 20)
    long, _ = tone_record(0.3, 60)
    noise = np.zeros(LENGTH)
    noise[START:] = rng.normal(0, 0.02, LENGTH - START)
    first = rec.recovery(short + noise, u, FREQ, TONE)["recovery_cycles"]
    second = rec.recovery(long + noise, u, FREQ, TONE)["recovery_cycles"]
    assert abs(first - (20 + 24)) <= 2
    assert abs(second - (60 + 24)) <= 2


def test_worst_picks_the_longer_in_both_orders():
    fast = {"recovery_cycles": 12}
    slow = {"recovery_cycles": 47}
    assert rec.worst([fast, slow]) is slow
    assert rec.worst([slow, fast]) is slow
    with pytest.raises(MeasurementError):
        rec.worst([])


def test_loop_stuck_at_an_end_code_never_recovers():
    print("a loop held at the top code after the burst")
    codes, u = tone_record()
    codes[START:] = 1.0
    with pytest.raises(MeasurementError, match="not back"):
        rec.recovery(codes, u, FREQ, TONE)


def test_error_reaching_the_fitted_tail_fails():
    codes, u = tone_record(0.3, 300)
    with pytest.raises(MeasurementError):
        rec.recovery(codes, u, FREQ, TONE)


def test_wrong_tone_or_offset_fails():
    codes, u = tone_record()
    with pytest.raises(MeasurementError):
        rec.recovery(codes, u, FREQ, 2 * TONE)
    with pytest.raises(MeasurementError):
        rec.recovery(codes + 0.02, u, FREQ, TONE)


def test_garbled_inputs_fail():
    codes, u = tone_record()
    with pytest.raises(MeasurementError):
        rec.recovery(codes, np.zeros(LENGTH), FREQ, TONE)
    with pytest.raises(MeasurementError):
        rec.recovery(codes[:-1], u, FREQ, TONE)
    bad = codes.copy()
    bad[300] = np.nan
    with pytest.raises(MeasurementError):
        rec.recovery(bad, u, FREQ, TONE)
    with pytest.raises(MeasurementError):
        rec.recovery(codes * 3, u, FREQ, TONE)


def write_transistor_record(path, codes, u, release_cycle, watch_cycles):
    """A record in the testbench's columns whose comparators give codes from the
    first clock edge after the release, with one rst2 pulse a watch cycle."""
    cycles = release_cycle + len(codes) + 2
    time = np.arange(0, cycles * PERIOD, PERIOD / 16)
    q = np.zeros((len(time), 3))
    levels = {-1.0: (0, 0, 0), -1 / 3: (1, 0, 0), 1 / 3: (1, 1, 0), 1.0: (1, 1, 1)}
    release = DELAY + release_cycle * PERIOD + 0.6 * PERIOD
    first = release_cycle + 1
    u_wave = np.zeros(len(time))
    rst2 = np.where(time < release, VDD, 0.0)
    for k, code in enumerate(codes):
        edge = DELAY + (first + k) * PERIOD
        now = (time >= edge + 2e-9) & (time < edge + PERIOD + 2e-9)
        q[now] = levels[min(levels, key=lambda x: abs(x - code))]
        u_wave[(time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)] = u[k]
        if k in watch_cycles:
            rst2[(time >= edge + PERIOD / 2) & (time < edge + 1.5 * PERIOD)] = VDD
    rst1 = np.where(time < release, VDD, 0.0)
    rows = np.column_stack([time, VDD * q, rst1, rst2, u_wave])
    with open(path, "w") as f:
        f.write("time v(q0) v(q1) v(q2) v(rst1) v(rst2) u_diff\n")
        for row in rows:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def sampled_loop_record():
    """Codes of the design's sampled loop with its watch for the burst and tone."""
    coefficients = tomllib.loads((ROOT / "design/coefficients.toml").read_text())
    loop = Loop(**coefficients["loop"])
    _, u = tone_record()
    half = np.repeat(u, 2)
    codes, _, _, _ = simulate(loop, half, watch_count=int(coefficients["figures"]["watch_count"]))
    return codes, u


def test_transistor_record_gives_figures(tmp_path, monkeypatch, capsys):
    print("a written record of the sampled loop with a burst and two watch pulses")
    codes, u = sampled_loop_record()
    codes, u = codes[:-10], u[:-10]
    direct = rec.recovery(codes, u, FREQ, TONE)
    write_transistor_record(tmp_path / "overload.txt", codes, u, 10, {40, 60})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert rec.main(["--length", str(len(codes))]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert int(figures["watch_resets"]) == 2
    assert int(figures["recovery_cycles"]) == direct["recovery_cycles"]
    assert f"burst ends at sample {START}" in out


def test_transistor_record_garbled_or_lacking_input_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(MeasurementError):
        rec.main(["--record", "overload_garbled.txt", "--length", "4"])
    with pytest.raises(MeasurementError, match="u_diff"):
        rec.main(["--record", "overload_no_input.txt", "--length", "4"])
    with pytest.raises(MeasurementError):
        rec.main(["--record", "overload_missing.txt"])
