# RC bank and search tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
from rcbank import Bank  # noqa: E402

BANK = Bank(step=1.105, c_min=0.752, threshold=0.9575)


def test_capacitance_falls_with_code():
    print("checking that every code step shrinks the bank by at most the step ratio")
    ratios = [BANK.ratio(k) for k in range(8)]
    for big, small in zip(ratios, ratios[1:]):
        assert 1.0 < big / small <= 1.105 + 1e-9


def test_design_rc_picks_code_four():
    assert BANK.search(1.0) == 4


def test_slow_corner_raises_code_fast_corner_lowers_it():
    assert BANK.search(1.30) > 4
    assert BANK.search(0.75) < 4


def test_residual_small_across_kit_corners():
    print("tuned residual at the raw R*C of the kit corners")
    for rc in (0.74, 1.0, 1.22, 1.32):
        assert abs(BANK.residual(rc)) < 0.05


def test_offset_moves_the_decision():
    rc = BANK.threshold / BANK.ratio(4) * 1.001
    assert BANK.search(rc) >= 4
    assert BANK.search(rc, offset=0.01) < 4


def test_residual_is_signed():
    assert BANK.residual(1.0) == pytest.approx(BANK.ratio(4) - 1)
