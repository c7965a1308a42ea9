# Flow report reader tests
import json
import shutil
from pathlib import Path

import pytest

from measure.flow_report import read_corner_report, read_corner_slacks, read_flow, worst_slack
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
    assert report["period_ns"] == 15.625
    assert report["slacks"] == {("slow", "setup"): 0.0301, ("slow", "hold"): 0.7015,
                                ("slow_hot", "setup"): 0.2632, ("slow_hot", "hold"): 0.6703,
                                ("fast", "setup"): 1.3228, ("fast", "hold"): 0.1428,
                                ("fast_hot", "setup"): 1.3253, ("fast_hot", "hold"): 0.159}
    assert worst_slack(report["slacks"]) == (0.0301, ("slow", "setup"))


def test_clean_run_leaves_only_loadless_drivers_unannotated():
    print("reading the annotation of a clean flow run")
    unannotated = read_corner_report(CASES / "flow_clean" / "corners.rpt")["unannotated"]
    assert sorted(unannotated) == sorted(["slow", "slow_hot", "fast", "fast_hot"])
    for names in unannotated.values():
        assert len(names) == 11
        assert "clkload0/X" in names and "_398_/SUM" in names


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


def corner_blocks(text):
    """Header and the corner blocks of a corner report."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("corner ")]
    blocks = [lines[a:b] for a, b in zip(starts, starts[1:] + [len(lines)])]
    return lines[:starts[0]], blocks


def test_corner_order_does_not_matter(tmp_path):
    header, blocks = corner_blocks((CASES / "flow_clean" / "corners.rpt").read_text())
    swapped = header + [line for block in blocks[2:] + blocks[:2] for line in block]
    (tmp_path / "corners.rpt").write_text("\n".join(swapped) + "\n")
    assert read_corner_slacks(tmp_path / "corners.rpt") == read_case("flow_clean")["slacks"]


@pytest.mark.parametrize("name, reason", [
    ("flow_virtual_clock.rpt", "no source pin"),
    ("flow_unconstrained.rpt", "1 unconstrained endpoints"),
    ("flow_unannotated.rpt", "unannotated drivers with loads"),
])
def test_flawed_timing_run_fails(name, reason):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=reason):
        read_corner_slacks(CASES / name)


@pytest.mark.parametrize("value", ["1000000015047466219876688855040000000000.0000", "-1e39", "15.6250", "-15.6250"])
def test_slack_of_a_clock_period_or_more_fails(tmp_path, value):
    text = (CASES / "flow_clean" / "corners.rpt").read_text().replace("worst slack max 1.3228",
                                                                         f"worst slack max {value}")
    (tmp_path / "corners.rpt").write_text(text)
    with pytest.raises(MeasurementError, match="clock period"):
        read_corner_slacks(tmp_path / "corners.rpt")


def test_slack_just_under_the_period_passes(tmp_path):
    text = (CASES / "flow_clean" / "corners.rpt").read_text().replace("worst slack max 1.3228",
                                                                         "worst slack max 15.6249")
    (tmp_path / "corners.rpt").write_text(text)
    assert read_corner_slacks(tmp_path / "corners.rpt")[("fast", "setup")] == 15.6249


@pytest.mark.parametrize("change", [
    ("worst slack min 0.1428", "worst slack min abc"),
    ("worst slack min 0.1428", "worst slack min"),
    ("worst slack min 0.1428", ""),
    ("worst slack min 0.1428", "worst slack min nan"),
    ("corner fast\n", "corner typical\n"),
    ("worst slack max 1.3228", "worst slack max 0.1\nworst slack max 1.3228"),
    ("clock clk period 15.6250 sources 1\n", ""),
    ("clock clk period 15.6250 sources 1\n", "clock clk period 15.6250 sources 1\nclock slow_clk period 31.25 sources 1\n"),
    ("clock clk period 15.6250 sources 1", "clock clk period 0.0000 sources 1"),
    ("clock clk period 15.6250 sources 1", "clock clk period abc sources 1"),
    ("check_setup begin\ncheck_setup end\n", ""),
    ("check_setup end\n", ""),
    ("check_setup end\n", "Warning: There are 48 unclocked register/latch pins.\ncheck_setup end\n"),
    ("Found 11 unannotated drivers.\n", "Found 12 unannotated drivers.\n output10/X\n"),
    ("no load clkload0/X\n", ""),
    ("Found 11 unannotated drivers.", "Found 12 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n _250_/X\n"),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("rules rules.openrcx.sky130A.min.calibre", "rules rules.openrcx.sky130A.max.calibre"),
    ("rules rules.openrcx.sky130A.max.calibre", "rules rules.openrcx.sky130A.nom.calibre"),
])
def test_garbled_corner_report_fails(tmp_path, change):
    text = (CASES / "flow_clean" / "corners.rpt").read_text()
    assert change[0] in text
    (tmp_path / "corners.rpt").write_text(text.replace(change[0], change[1]))
    with pytest.raises(MeasurementError):
        read_corner_slacks(tmp_path / "corners.rpt")


def test_missing_corner_fails(tmp_path):
    header, blocks = corner_blocks((CASES / "flow_clean" / "corners.rpt").read_text())
    kept = header + [line for block in blocks[:3] for line in block]
    (tmp_path / "corners.rpt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match="fast_hot"):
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
