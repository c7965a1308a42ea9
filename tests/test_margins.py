# Loop margin tests
import math

import numpy as np
import pytest

from measure.margins import (
    MeasurementError,
    gain_margin,
    main,
    phase_margin,
    read_wrdata,
    tian_loop_gain,
    unity_crossing,
    worst_phase_margin,
)

FREQ = np.logspace(2, 11, 1801)


def two_pole(a0, f1, f2, freq=FREQ):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_answer(a0, f1, f2):
    # Solve |T| = 1 as a quadratic in f squared.
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - a0**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))
    return crossing, margin


def test_two_pole_loop_matches_hand_result():
    print("checking a two-pole loop against its closed form")
    for f2 in (10e6, 100e6):
        gain = two_pole(1000, 1e3, f2)
        crossing, margin = two_pole_answer(1000, 1e3, f2)
        assert unity_crossing(FREQ, gain) == pytest.approx(crossing, rel=5e-3)
        assert phase_margin(FREQ, gain) == pytest.approx(margin, abs=0.3)


def test_phase_margin_sign_and_scale():
    print("checking that a lower second pole lowers the margin")
    high = phase_margin(FREQ, two_pole(1000, 1e3, 100e6))
    low = phase_margin(FREQ, two_pole(1000, 1e3, 200e3))
    assert 80 < high < 90
    assert 10 < low < 40


def test_three_pole_gain_margin():
    print("checking the gain margin of a three-pole loop")
    s = 1j * FREQ
    p = 1e6
    # three equal poles reach -180 degrees at sqrt(3) p, where |T| = a0 / 8
    gain = 4 / (1 + s / p) ** 3
    assert gain_margin(FREQ, gain) == pytest.approx(20 * math.log10(2), abs=0.05)
    assert gain_margin(FREQ, two_pole(1000, 1e3, 1e6)) == math.inf


def test_tian_returns_the_return_ratio():
    print("checking Tian's combination on an amplifier with output and input resistance")
    a, ro, rin = 10.0, 1e3, 1e3
    # voltage injection
    vr = 1 / (ro / rin + a + 1)
    v1, i1 = vr - 1, -vr / rin
    # current injection
    v = 1 / (1 / rin + (a + 1) / ro)
    v2, i2 = v, -v / rin
    assert tian_loop_gain(v1, i1, v2, i2) == pytest.approx(a * rin / (ro + rin))


def test_never_crossing_raises():
    print("checking a loop that never reaches 0 dB")
    with pytest.raises(MeasurementError):
        unity_crossing(FREQ, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, np.full(FREQ.shape, 100.0 + 0j))


def test_wrapped_phase_raises():
    print("checking a loop whose phase turns a full circle up before the crossover")
    s = 1j * FREQ
    # two all-pass pairs add 360 degrees without changing the magnitude
    turned = two_pole(1000, 1e3, 100e6) * ((1 + s / 2e3) / (1 - s / 2e3)) ** 2
    assert unity_crossing(FREQ, turned) == pytest.approx(unity_crossing(FREQ, two_pole(1000, 1e3, 100e6)))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, turned)


def test_worst_picks_the_lower_in_either_order():
    print("checking the worst of two loops in both orders")
    good = two_pole(1000, 1e3, 100e6)
    poor = two_pole(1000, 1e3, 1e6)
    expected = phase_margin(FREQ, poor)
    assert worst_phase_margin(FREQ, [good, poor]) == expected
    assert worst_phase_margin(FREQ, [poor, good]) == expected
    with pytest.raises(MeasurementError):
        worst_phase_margin(FREQ, [])


def test_bad_vectors_raise():
    print("checking mismatched and non-finite vectors")
    with pytest.raises(MeasurementError):
        unity_crossing(FREQ[:-1], two_pole(1000, 1e3, 1e6))
    gain = two_pole(1000, 1e3, 1e6)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, gain)
    with pytest.raises(MeasurementError):
        unity_crossing(FREQ[::-1], two_pole(1000, 1e3, 1e6))


def write_case(name, text):
    path = f"tests/cases/{name}"
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_wrdata_round_trip(capsys):
    print("checking a wrdata file of two loops")
    gains = [two_pole(1000, 1e3, 100e6), two_pole(1000, 1e3, 1e6)]
    rows = [
        " ".join(f"{f:.10e} {g.real:.10e} {g.imag:.10e}" for g in (gains[0][k], gains[1][k]))
        for k, f in enumerate(FREQ)
    ]
    path = write_case("margins_two_loops.txt", "\n".join(rows) + "\n")
    freq, vectors = read_wrdata(path)
    assert len(vectors) == 2
    assert phase_margin(freq, vectors[1]) == pytest.approx(phase_margin(FREQ, gains[1]), abs=1e-6)
    main([path])
    assert "phase_margin_deg_1 =" in capsys.readouterr().out


def test_garbled_or_missing_file_raises():
    print("checking garbled, short and missing files")
    garbled = write_case("margins_garbled.txt", "1e3 0.5 oops\n2e3 0.4 0.1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled)
    short = write_case("margins_short.txt", "1e3 0.5\n2e3 0.4\n")
    with pytest.raises(MeasurementError):
        read_wrdata(short)
    with pytest.raises(MeasurementError):
        read_wrdata("tests/cases/margins_missing.txt")
