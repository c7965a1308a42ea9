# Datasheet results table tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables as dt  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def fixed_revision(monkeypatch):
    """Name a fixed revision, because the working tree may differ from HEAD."""
    monkeypatch.setattr(dt, "revision", lambda: "0123abc")


def make_doc(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Title\n\nBefore.\n\n{dt.BEGIN}\nold table\n{dt.END}\n\nBias.\n\n"
                   f"{dt.BIAS_BEGIN}\nold bias\n{dt.BIAS_END}\n\nAfter.\n")
    return doc


def row_cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_min_typical_max_and_status(tmp_path):
    print("tabulating a run folder with three corners and two samples")
    doc = make_doc(tmp_path)
    assert dt.main([str(CASES / "datasheet_run"), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "old table" not in text and "old bias" not in text
    assert text.startswith("# Title") and text.endswith("After.\n")
    name, low, typical, high, unit, limit, status, _ = row_cells(text, "gbw_int1")
    assert (low, typical, high, unit) == ("758", "970", "1204", "MHz")
    assert limit == "at least 150" and status == "met"
    assert row_cells(text, "pm_int1")[1:4] == ["52", "84.6", "84.6"]
    assert row_cells(text, "pm_int1")[6] == "missed"
    assert row_cells(text, "offset_after_cal")[1:4] == ["0.8", "1", "1.2"]
    assert row_cells(text, "int1_offset")[1:4] == ["-3.33", "-0.852", "1.62"]
    assert row_cells(text, "int1_offset")[6] == "quoted"


def test_rows_without_figures_say_so(tmp_path):
    doc = make_doc(tmp_path)
    dt.main([str(CASES / "datasheet_run"), "--doc", str(doc)])
    status = row_cells(doc.read_text(), "retime_skew")[6]
    assert status == "not run in these runs"


def test_garbled_or_missing_input_fails(tmp_path):
    doc = make_doc(tmp_path)
    with pytest.raises(dt.TableError):
        dt.main([str(CASES / "datasheet_garbled"), "--doc", str(doc)])
    with pytest.raises(dt.TableError):
        dt.main([str(tmp_path / "nothing"), "--doc", str(doc)])
    doc.write_text("no markers\n")
    with pytest.raises(dt.TableError):
        dt.main([str(CASES / "datasheet_run"), "--doc", str(doc)])


def test_bias_points_over_corners(tmp_path):
    print("tabulating the bias points of two dac_check runs")
    doc = make_doc(tmp_path)
    dt.main([str(CASES / "datasheet_run"), "--doc", str(doc)])
    line = next(line for line in doc.read_text().splitlines() if line.startswith("| IREF |"))
    assert [cell.strip() for cell in line.strip("|").split("|")] == ["IREF", "17.1", "20.3", "20.3", "uA"]


def test_bias_point_missing_from_a_log_fails(tmp_path):
    doc = make_doc(tmp_path)
    with pytest.raises(dt.TableError, match="vcm_mv"):
        dt.main([str(CASES / "datasheet_no_bias"), "--doc", str(doc)])
