# Real-number model and extraction tests
import numpy as np
import pytest

from measure.spectrum import MeasurementError
from model import bench, params, run

CASES = "tests/cases"


def test_stimulus_lines_scale_and_add():
    print("checking the stimulus file of a DC level, a burst and a tone")
    lines = run.stimulus_lines([run.dc(0.125), run.sine(2.0, 1e6, start=10, stop=74),
                                run.sine(0.5, 2e6, phase=0.5)], 200)
    fields = [line.split() for line in lines]
    assert fields[0][:4] == ["0", "0", "201", "0.125"]
    assert fields[1][:4] == ["1", "10", "74", "2"]
    assert float(fields[1][4]) == pytest.approx(1e6 / 64e6)
    assert float(fields[2][4]) == pytest.approx(2e6 / 64e6)
    assert float(fields[2][5]) == pytest.approx(0.5)


def test_bad_stimulus_fails():
    with pytest.raises(MeasurementError):
        run.stimulus_lines([run.Part("ramp", 1.0)], 10)
    with pytest.raises(MeasurementError):
        run.stimulus_lines([run.dc(float("nan"))], 10)
    with pytest.raises(MeasurementError):
        run.stimulus_lines([], 10)
    with pytest.raises(MeasurementError):
        run.stimulus_lines([run.dc(0.1, start=20, stop=10)], 10)


def test_garbled_or_short_record_fails():
    with pytest.raises(MeasurementError):
        run.read_records(f"{CASES}/model_record_garbled.txt", 2)
    with pytest.raises(MeasurementError):
        run.read_records(f"{CASES}/no_such_record.txt", 2)


def test_missing_parameter_fails(tmp_path):
    values = run.design_params()
    del values["r_b1"]
    with pytest.raises(MeasurementError):
        run.simulate(values, run.dc(0.1), 10, 1, folder=tmp_path)


def test_dc_input_reaches_the_mean_code(tmp_path):
    print("running the model on +1/8 and -1/8 of full scale")
    values = run.design_params()
    for level in (0.125, -0.125):
        out = run.simulate(values, run.dc(level), 400, 1, folder=tmp_path)
        assert np.mean(out["code"][100:]) == pytest.approx(level, abs=0.01)
        assert not out["watch"].any()


def test_watch_fires_on_overload(tmp_path):
    print("running the model into overload at 1.5 full scale")
    out = run.simulate(run.design_params(), run.dc(1.5), 100, 1, folder=tmp_path)
    assert out["watch"].sum() > 0


def test_wrong_b1_moves_the_stf(tmp_path):
    print("checking that a four times larger R_b1 conductance raises the STF peaking")
    bins, band = bench.stf_bins(256)
    tones = [run.sine(0.02, k / (256 * run.PERIOD)) for k in bins]
    peaks = []
    for scale in (1.0, 0.25):
        values = {**run.design_params(), }
        values["r_b1"] *= scale
        out = run.simulate(values, tones, 256 + 128, 1, folder=tmp_path, linear=True)
        peaks.append(bench.stf_peaking_db(out["y_cmp"][128:], bins, band, 0.02, 0.375)[0])
    assert peaks[0] < 3.0
    assert peaks[1] > peaks[0] + 3.0


def test_stf_peaking_of_known_tones():
    bins = np.array([5, 11, 41, 61])
    n = np.arange(1024)
    gains = [1.0, 1.0, 1.5, 0.5]
    y = sum(0.375 * 0.02 * g * np.cos(2 * np.pi * k * n / 1024) for k, g in zip(bins, gains))
    peak, _ = bench.stf_peaking_db(y, bins, 32, 0.02, 0.375)
    assert peak == pytest.approx(20 * np.log10(1.5), abs=1e-6)
    with pytest.raises(MeasurementError):
        bench.stf_peaking_db(y[:10], bins, 32, 0.02, 0.375)


def test_trim_search_converges_both_signs():
    print("checking the trim search on positive and negative offsets")
    for offset in (7.3e-3, -11.9e-3, 0.4e-3):
        code, left = params.trim_search(offset, 3.1e-3, 1.55e-3)
        assert abs(left) <= 3.1e-3
        assert 0 <= code <= 31
    assert params.trim_search(7.3e-3, 3.1e-3, 1.55e-3)[0] < 16
    assert params.trim_search(-11.9e-3, 3.1e-3, 1.55e-3)[0] > 16


def test_printed_value_and_missing():
    text = "r_in = 3.86e+04\nr_g = 4.2e5\n"
    assert params.printed(text, "r_in") == pytest.approx(3.86e4)
    with pytest.raises(MeasurementError):
        params.printed(text, "r_12")


def test_garbled_dac_print_fails(tmp_path):
    path = tmp_path / "dac_all.txt"
    path.write_text("i(vp1_0) = 1e-5\ni(vn1_0) = -1e-5\n")
    with pytest.raises(MeasurementError):
        params.read_currents(path, 1)


def write_y_record(path, release, values, period=run.PERIOD, clock_delay=1e-9, vdd=1.8):
    """A y record that passes through values at the rising edges after the release."""
    first = int(np.ceil((release - clock_delay) / period))
    edges = clock_delay + (first + np.arange(len(values))) * period
    time = np.union1d(np.arange(0, release + (len(values) + 2) * period, period / 50), edges)
    rst1 = np.where(time < release, vdd, 0.0)
    y = np.interp(time, edges, values)
    with open(path, "w") as out:
        out.write("time y_diff x1_diff v(rst1)\n")
        for row in zip(time, y, np.zeros_like(y), rst1):
            out.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_y_at_edges_known(tmp_path):
    print("checking y at the rising edges after the release")
    from model.mod_dc import y_at_edges
    values = np.sin(np.arange(20) * 0.7) * 0.3
    write_y_record(tmp_path / "mod_dc_y.txt", 2.7444e-6, values)
    got = y_at_edges(tmp_path, 1.8, length=20)
    assert got == pytest.approx(values, abs=1e-9)


def test_y_record_short_or_missing_fails(tmp_path):
    from model.mod_dc import y_at_edges
    write_y_record(tmp_path / "mod_dc_y.txt", 2.7444e-6, np.zeros(20))
    with pytest.raises(MeasurementError):
        y_at_edges(tmp_path, 1.8, length=40)
    with pytest.raises(MeasurementError):
        y_at_edges(tmp_path / "nowhere", 1.8, length=20)


def test_missing_include_fails(tmp_path):
    from model.mod_dc import inline
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cells/no_such_cell.spice\n.end\n")
    with pytest.raises(MeasurementError):
        inline(deck)
