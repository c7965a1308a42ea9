# Loop margin tests
import math

import numpy as np
import pytest

from measure.margins import (
    loop_figures,
    main,
    phase_margin,
    read_wrdata,
    tian_loop_gain,
    unity_crossing,
    worst_phase_margin,
)
from measure.spectrum import MeasurementError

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


def probe_at_input(gain, ro, rin):
    """Probe records of a loop broken at the amplifier input.

    The amplifier drives -gain * v(x) through ro into x, which has rin to ground. The
    probe's + node is x, its - node the end of ro, as in the testbenches.
    """
    vx = 1 / (ro / rin + gain + 1)
    v1, i1 = vx - 1, -vx / rin
    v = 1 / (1 / rin + (gain + 1) / ro)
    v2, i2 = v, -v / rin
    return v1, i1, v2, i2


def probe_at_output(gain, ro, rin):
    """Probe records of the same loop broken between the amplifier and ro.

    The + node faces ro, which returns to the amplifier input; the - node is the
    amplifier's own output, so the current injection drives an ideal source.
    """
    k = rin / (ro + rin)
    vw = 1 / (1 + gain * k)
    v1, i1 = vw - 1, -vw * (1 - k) / ro
    zero = np.zeros_like(gain)
    return v1, i1, zero, zero


@pytest.mark.parametrize("probe", [probe_at_input, probe_at_output])
def test_tian_two_pole_loop_in_both_directions(probe):
    print(f"checking a two-pole loop through Tian's probe, {probe.__name__}")
    ro, rin = 2e3, 6e3
    amplifier = two_pole(1000, 1e3, 30e6)
    loop = tian_loop_gain(*probe(amplifier, ro, rin))
    crossing, margin = two_pole_answer(1000 * rin / (ro + rin), 1e3, 30e6)
    assert unity_crossing(FREQ, loop) == pytest.approx(crossing, rel=5e-3)
    assert phase_margin(FREQ, loop) == pytest.approx(margin, abs=0.3)


def test_tian_catches_a_flipped_injection():
    print("checking that a current injection of the wrong sign moves the margin")
    ro, rin = 2e3, 6e3
    v1, i1, v2, i2 = probe_at_input(two_pole(1000, 1e3, 30e6), ro, rin)
    _, margin = two_pole_answer(1000 * rin / (ro + rin), 1e3, 30e6)
    flipped = tian_loop_gain(v1, i1, -v2, -i2)
    with pytest.raises((MeasurementError, AssertionError)):
        assert phase_margin(FREQ, flipped) == pytest.approx(margin, abs=0.3)


def write_vectors(path, vectors):
    rows = [" ".join(f"{FREQ[k]:.10e} {v[k].real:.10e} {v[k].imag:.10e}" for v in vectors)
            for k in range(len(FREQ))]
    path.write_text("\n".join(rows) + "\n")


def write_loop_records(folder, tag, f2_dm, f2_cm1, f2_cm2, ro=2e3, rin=6e3):
    amplifier = two_pole(1000, 1e3, 200e6)
    write_vectors(folder / f"opamp{tag}.txt", [amplifier])
    for name, f2 in (("dm", f2_dm), ("cm1", f2_cm1), ("cm2", f2_cm2)):
        write_vectors(folder / f"{name}{tag}.txt", probe_at_input(two_pole(1000, 1e3, f2), ro, rin))


def test_loop_figures_take_the_worst_phase_in_both_orders(tmp_path):
    print("checking the worst margin over two clock phases, each way round")
    k = 6e3 / 8e3
    low = two_pole_answer(1000 * k, 1e3, 20e6)[1]
    cm_low = two_pole_answer(1000 * k, 1e3, 8e6)[1]
    for first, second in (("hold", "track"), ("track", "hold")):
        folder = tmp_path / first
        folder.mkdir()
        write_loop_records(folder, f"_{first}", 20e6, 100e6, 100e6)
        write_loop_records(folder, f"_{second}", 100e6, 100e6, 8e6)
        figures = loop_figures(folder, ("hold", "track"))
        assert figures["pm_deg"] == pytest.approx(low, abs=0.3)
        assert figures["cm_pm_deg"] == pytest.approx(cm_low, abs=0.3)
        assert figures["gbw_mhz"] == pytest.approx(two_pole_answer(1000, 1e3, 200e6)[0] / 1e6, rel=5e-3)


def test_loop_figures_command_prints_the_rows(tmp_path, capsys):
    print("checking the printed figures of a single-phase loop testbench")
    write_loop_records(tmp_path, "", 30e6, 60e6, 90e6)
    main(["--folder", str(tmp_path)])
    out = capsys.readouterr().out
    margin = two_pole_answer(1000 * 6e3 / 8e3, 1e3, 30e6)[1]
    line = [x for x in out.splitlines() if x.startswith("pm_deg = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(margin, abs=0.3)
    assert "cm_pm_deg = " in out and "gbw_mhz = " in out and "fc_hz = " in out


def test_loop_figures_fail_on_missing_or_short_records(tmp_path):
    print("checking missing and short probe records")
    write_loop_records(tmp_path, "", 30e6, 60e6, 90e6)
    (tmp_path / "cm2.txt").unlink()
    with pytest.raises(MeasurementError):
        loop_figures(tmp_path)
    write_vectors(tmp_path / "cm2.txt", [two_pole(1000, 1e3, 1e6)])
    with pytest.raises(MeasurementError):
        loop_figures(tmp_path)
