# Flow report reader tests
import json
import shutil
from pathlib import Path

import pytest

from measure.flow_report import read_corner_slacks, read_flow, worst_slack
from measure.spectrum import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name, folder=None):
    folder = folder or CASES / name
    return read_flow(folder, folder / "corners.rpt", reports=folder)


def test_clean_run_has_no_violations_and_its_slacks():
    print("reading a clean flow run")
    report = read_case("flow_clean")
    assert sum(report["violations"].values()) == 0
    assert report["cells"] == 378
    assert report["area_um2"] == pytest.approx(3266.88)
    assert report["slacks"] == {("slow", "setup"): 0.512, ("slow", "hold"): 0.301,
                                ("slow_hot", "setup"): 0.74, ("slow_hot", "hold"): 0.295,
                                ("fast", "setup"): 3.2, ("fast", "hold"): 0.087,
                                ("fast_hot", "setup"): 2.9, ("fast_hot", "hold"): 0.112}
    assert worst_slack(report["slacks"]) == (0.087, ("fast", "hold"))


def test_dirty_run_counts_every_kind():
    print("reading a run with DRC, antenna and slew violations and a setup miss")
    report = read_case("flow_dirty")
    assert report["violations"]["routing DRC errors"] == 2
    assert report["violations"]["antenna violating nets"] == 1
    assert report["violations"]["max slew violations"] == 3
    assert sum(report["violations"].values()) == 6
    assert worst_slack(report["slacks"]) == (-0.089, ("slow", "setup"))


def test_worst_slack_in_both_orders():
    first = {("slow", "setup"): -0.2, ("fast", "hold"): 0.1}
    second = {("fast", "hold"): 0.1, ("slow", "setup"): -0.2}
    assert worst_slack(first) == (-0.2, ("slow", "setup"))
    assert worst_slack(second) == (-0.2, ("slow", "setup"))
    third = {("slow", "setup"): 0.3, ("fast", "hold"): 0.05}
    fourth = {("fast", "hold"): 0.05, ("slow", "setup"): 0.3}
    assert worst_slack(third) == worst_slack(fourth) == (0.05, ("fast", "hold"))


def test_corner_order_does_not_matter(tmp_path):
    text = (CASES / "flow_clean" / "corners.rpt").read_text().splitlines()
    swapped = text[:1] + text[7:] + text[1:7]
    (tmp_path / "corners.rpt").write_text("\n".join(swapped) + "\n")
    assert read_corner_slacks(tmp_path / "corners.rpt") == read_case("flow_clean")["slacks"]


@pytest.mark.parametrize("change", [
    ("worst slack min 0.0870", "worst slack min abc"),
    ("worst slack min 0.0870", "worst slack min"),
    ("worst slack min 0.0870", ""),
    ("worst slack min 0.0870", "worst slack min nan"),
    ("corner fast\n", "corner typical\n"),
    ("corner slow_hot\nworst slack max 0.7400\nworst slack min 0.2950\n", ""),
    ("worst slack max 3.2000", "worst slack max 0.1\nworst slack max 3.2000"),
])
def test_garbled_corner_report_fails(tmp_path, change):
    text = (CASES / "flow_clean" / "corners.rpt").read_text().replace(*change)
    (tmp_path / "corners.rpt").write_text(text)
    with pytest.raises(MeasurementError):
        read_corner_slacks(tmp_path / "corners.rpt")


@pytest.mark.parametrize("missing", ["5_2_route.json", "6_report.json", "5_route_drc.rpt", "corners.rpt"])
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES / "flow_clean", tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(MeasurementError):
        read_case("", tmp_path / "run")


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__antenna__violating__nets", -1),
    ("detailedroute__antenna__violating__nets", 1.5),
    ("detailedroute__antenna__violating__nets", "0"),
])
def test_garbled_metric_fails(tmp_path, key, value):
    shutil.copytree(CASES / "flow_clean", tmp_path / "run")
    path = tmp_path / "run" / "5_2_route.json"
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        read_case("", tmp_path / "run")


def test_unreadable_metrics_fail(tmp_path):
    shutil.copytree(CASES / "flow_clean", tmp_path / "run")
    (tmp_path / "run" / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 3')
    with pytest.raises(MeasurementError):
        read_case("", tmp_path / "run")


def test_drc_report_must_agree_with_the_metrics(tmp_path):
    shutil.copytree(CASES / "flow_dirty", tmp_path / "run")
    (tmp_path / "run" / "5_route_drc.rpt").write_text("")
    with pytest.raises(MeasurementError):
        read_case("", tmp_path / "run")
