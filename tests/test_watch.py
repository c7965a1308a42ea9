# Overload watch count against valid inputs
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
from loop import Loop, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def loop_and_count():
    coefficients = tomllib.loads((ROOT / "design/coefficients.toml").read_text())
    return Loop(**coefficients["loop"]), int(coefficients["figures"]["watch_count"])


def test_watch_of_four_resets_a_valid_input():
    print("from rest at the crest of -3 dBFS with the watch at four end codes")
    loop, _ = loop_and_count()
    simulate(loop, np.full(2 * 512, 10 ** (-3 / 20)), watch_count=4)
    assert simulate.resets > 0


def test_design_count_leaves_valid_inputs_alone():
    loop, count = loop_and_count()
    assert count > 4
    simulate(loop, np.full(2 * 512, 10 ** (-3 / 20)), watch_count=count)
    assert simulate.resets == 0


def test_watch_fires_on_a_stuck_loop():
    loop, count = loop_and_count()
    simulate(loop, np.full(2 * 512, 1.5), watch_count=count)
    assert simulate.resets > 0
