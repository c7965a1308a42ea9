# Agreement rows against the model's own spread and against parameter errors
import json
from pathlib import Path

import numpy as np
import pytest

from model import agreement_limits as study

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def params():
    """Model parameters of a model run at tt (extracted quantizer, schematic blocks)."""
    return json.loads((CASES / "model_params_tt.json").read_text())


@pytest.fixture(scope="module")
def pool_and_spread(params, tmp_path_factory):
    print("running the model 8 times for the pool and 16 times alone at 1/8 of full scale")
    return study.spread(params, 16, tmp_path_factory.mktemp("spread"))


def test_the_model_meets_its_own_rows(pool_and_spread):
    _, table = pool_and_spread
    rows = study.limits()
    for name, values in table.items():
        print(f"{name}: largest {max(values):.4f} against {rows[name]}")
        assert max(values) < rows[name]


def caught(params, pool_and_spread, case, folder):
    pool, _ = pool_and_spread
    found = study.case_figures(params, pool, study.review_cases(params)[case], folder)
    rows = study.limits()
    print(f"{case}: " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()))
    return [name for name, value in found.items() if value > rows[name]]


@pytest.mark.parametrize("case", ["no resonator", "trip points 30 mV high", "DAC1 units 5 % apart"])
def test_a_parameter_error_fails_a_row(params, pool_and_spread, case, tmp_path):
    assert caught(params, pool_and_spread, case, tmp_path)


# Listed misses: a 200-cycle DC record does not tell these apart from the model's own
# noise, so the rows pass them.
@pytest.mark.xfail(reason="INT1's gain of 20 moves the mean code by about 0.24 %, inside the "
                          "0.40 % that the model's own noise needs", strict=False)
def test_int1_gain_fails_a_row(params, pool_and_spread, tmp_path):
    assert caught(params, pool_and_spread, "INT1 gain 20", tmp_path)


@pytest.mark.xfail(reason="INT1's GBW at 100 MHz moves no DC figure past the model's noise",
                   strict=False)
def test_int1_gbw_fails_a_row(params, pool_and_spread, tmp_path):
    assert caught(params, pool_and_spread, "INT1 GBW 100 MHz", tmp_path)


@pytest.mark.xfail(reason="R_b1 equal to R_12 sits at the edge of the mean-code row",
                   strict=False)
def test_swapped_feed_in_fails_a_row(params, pool_and_spread, tmp_path):
    assert caught(params, pool_and_spread, "R_b1 equal to R_12", tmp_path)


def test_limits_fail_without_their_rows(tmp_path):
    config = tmp_path / "livaro.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "mod_dc.mean_y_diff_mv"\nmax = 1\n')
    with pytest.raises(study.MeasurementError):
        study.limits(config)


def test_case_names_cover_the_review(params):
    assert len(study.review_cases(params)) == 6
    assert np.isclose(study.review_cases(params)["R_b1 equal to R_12"]["r_b1"], params["r_12"])
