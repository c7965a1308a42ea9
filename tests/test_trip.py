# Trip point search tests
import numpy as np
import pytest

from measure.cal_post import clock_edges, counted_runs, main, search_trip
from measure.spectrum import MeasurementError

STEP = 0.25e-3


def search(trip, center=0.0, bits=8, step=STEP):
    """Levels and decisions of a successive-approximation search around center."""
    code, bit = 1 << (bits - 1), 1 << (bits - 1)
    levels, decisions = [], []
    for _ in range(bits):
        level = center + step * (code - (1 << (bits - 1)))
        decided = int(level > trip)
        levels.append(level)
        decisions.append(decided)
        if decided:
            code -= bit
        bit //= 2
        code += bit
    return np.array(levels), np.array(decisions)


def test_trip_found_within_half_a_step():
    print("checking trip points of synthetic searches")
    for trip in (-0.0241, -0.0041, 0.0, 0.00013, 0.0023, 0.0299):
        levels, decisions = search(trip)
        got, width = search_trip(levels, decisions, 1.2 * STEP)
        assert abs(got - trip) <= STEP / 2 + 1e-12, (trip, got)
        assert width == pytest.approx(STEP)


def test_sign_and_center_of_the_trip_are_kept():
    levels, decisions = search(0.254, center=0.25)
    got, _ = search_trip(levels, decisions, 1.2 * STEP)
    assert got == pytest.approx(0.254, abs=STEP / 2)
    levels, decisions = search(-0.004)
    assert search_trip(levels, decisions, 1.2 * STEP)[0] < -0.003


def test_trip_outside_the_range_raises():
    levels, decisions = search(0.040)
    with pytest.raises(MeasurementError):
        search_trip(levels, decisions, 1.2 * STEP)
    levels, decisions = search(-0.040)
    with pytest.raises(MeasurementError):
        search_trip(levels, decisions, 1.2 * STEP)


def test_inverted_or_garbled_decisions_raise():
    levels, decisions = search(0.001)
    with pytest.raises(MeasurementError):
        search_trip(levels, 1 - decisions, 1.2 * STEP)
    with pytest.raises(MeasurementError):
        search_trip(levels, decisions * 2, 1.2 * STEP)
    with pytest.raises(MeasurementError):
        search_trip(levels[:-1], decisions, 1.2 * STEP)
    broken = levels.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        search_trip(broken, decisions, 1.2 * STEP)


def test_coarse_bracket_raises():
    levels, decisions = search(0.001, step=4 * STEP)
    with pytest.raises(MeasurementError):
        search_trip(levels, decisions, 1.2 * STEP)


def test_runs_of_marked_edges():
    print("checking the split of marked clock edges into searches")
    marks = [0, 1, 1, 1, 0, 0, 1, 1, 0, 1]
    runs = counted_runs(marks)
    assert [list(run) for run in runs] == [[1, 2, 3], [6, 7], [9]]
    assert counted_runs([0, 0, 0]) == []
    with pytest.raises(MeasurementError):
        counted_runs([[0, 1], [1, 0]])


def test_clock_edges_inside_the_record():
    period = 15.625e-9
    time = np.linspace(0, 1e-9 + 10.5 * period, 100)
    edges = clock_edges(time, period, 1e-9, 0.45 * period)
    assert len(edges) == 11
    assert edges[-1] + 0.45 * period <= time[-1]
    with pytest.raises(MeasurementError):
        clock_edges(np.linspace(0, 1e-9, 10), period, 1e-9, 0.45 * period)


def write_cal_record(path, offsets_before, offsets_after, cal_cycles=25, vdd=1.8, v_thr=0.25):
    """Record of the calibration testbench: six searches around a calibration."""
    period, delay = 15.625e-9, 1e-9
    cycles, rows = [], []
    for phase, offsets in (("before", offsets_before), ("after", offsets_after)):
        for k, offset in enumerate(offsets):
            center = v_thr * (k - 1)
            levels, decisions = search(center + offset, center=center)
            cycles.append((center, None, 0))
            cycles += [(level, k, 1) for level in levels]
        if phase == "before":
            cycles += [(0.0, None, 0)] * cal_cycles
    done_from = 27 + cal_cycles
    for n, (level, k, counted) in enumerate(cycles):
        decided = [int(level - v_thr * (j - 1) > (offsets_before if n < done_from else offsets_after)[j])
                   for j in range(3)]
        own = [level - v_thr * (j - 1) for j in range(3)]
        for fraction in (0.0, 0.45, 0.9):
            rows.append([delay + (n + fraction) * period]
                        + [vdd * d for d in decided] + [vdd * (n >= done_from), vdd * counted]
                        + [0.9 + level / 2, 0.9 - level / 2]
                        + [v for j in range(3) for v in (0.9 + own[j] / 2, 0.9 - own[j] / 2)])
    rows.insert(0, [0.0] + list(rows[0][1:]))
    header = ("time v(q0) v(q1) v(q2) v(done) v(counted) v(yp) v(yn) "
              "v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)")
    np.savetxt(path, np.array(rows), header=header, comments="")


def run_cal_post(tmp_path, monkeypatch, capsys):
    values = tmp_path / "values.spice"
    values.write_text(".param v_thr=0.25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    main(["--values", str(values)])
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_whole_record_gives_the_offsets(tmp_path, monkeypatch, capsys):
    print("checking the figures of a synthetic calibration record")
    write_cal_record(tmp_path / "cal.txt", (0.0071, -0.0112, 0.0024), (-0.0008, 0.0003, 0.0006))
    figures = run_cal_post(tmp_path, monkeypatch, capsys)
    assert figures["offset_before_mv"] == pytest.approx(11.2, abs=0.13)
    assert figures["offset_after_mv"] == pytest.approx(0.8, abs=0.13)
    assert figures["threshold_error_after_mv"] == pytest.approx(0.8, abs=0.13)


def test_garbled_or_short_record_fails(tmp_path, monkeypatch, capsys):
    write_cal_record(tmp_path / "cal.txt", (0.0071, -0.0112, 0.0024), (-0.0008, 0.0003, 0.0006))
    lines = (tmp_path / "cal.txt").read_text().splitlines()
    (tmp_path / "cal.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        run_cal_post(tmp_path, monkeypatch, capsys)
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "cal.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        run_cal_post(tmp_path, monkeypatch, capsys)
