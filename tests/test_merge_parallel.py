# Parallel finger merge tests
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_parallel import merge  # noqa: E402

NETLIST = """* test cell
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=3 w=1 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.2 ps=2 w=1
+ l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=2 l=0.5
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.5
X4 a b vss sky130_fd_pr__res_high_po_0p69 l=2
C0 a vss 1.5f
.ends
"""


def fets(text):
    return [line for line in text.splitlines() if line.startswith("X") and "fet" in line]


def test_swapped_fingers_merge_and_keep_their_area():
    print("merging two fingers, one with drain and source swapped")
    text, before, after = merge(NETLIST)
    assert (before, after) == (4, 3)
    merged = [line for line in fets(text) if "m=2" in line]
    assert len(merged) == 1
    fields = dict(item.split("=") for item in merged[0].split()[6:])
    # total drain plus source area is kept: 0.2 + 0.4 + 0.6 + 0.2 over two fingers
    assert 2 * (float(fields["ad"]) + float(fields["as"])) == pytest.approx(1.4)
    assert fields["w"] == "1" and fields["mult"] == "2"


def test_other_sizes_and_elements_stay():
    text, _, _ = merge(NETLIST)
    assert any("w=2" in line and "m=" not in line for line in fets(text))
    assert "pfet" in text and "res_high_po_0p69" in text and "C0 a vss 1.5f" in text


def test_missing_netlist_fails(tmp_path):
    script = Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    (tmp_path / "empty.spice").write_text("* nothing\n.end\n")
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "empty.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
