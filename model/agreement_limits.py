# Agreement limits from the model's own spread
"""Runs the model on the DC input of the mod_dc testbench many times with one set of
parameters and prints how far a single run lies from a pool of runs on each agreement
figure, then the same figures for parameter errors that the rows must catch.
Usage: python3 -m model.agreement_limits PARAMS_JSON [--singles N]."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import agreement
from measure.spectrum import MeasurementError
from model import run

ROOT = Path(__file__).resolve().parent.parent
DC_INPUT = 0.125
LENGTH = 200
POOL_SEEDS = range(20261220, 20261228)
SINGLE_SEED = 20270000
CASE_SEED = 20280000
CASE_RUNS = 4


def review_cases(params):
    """Parameter errors that a model check must tell apart, by name."""
    trips = {f"trip{k}": params[f"trip{k}"] + 0.03 for k in range(3)}
    return {
        "INT1 gain 20": {"gain1": 20.0},
        "INT1 GBW 100 MHz": {"gbw1": 100e6},
        "R_b1 equal to R_12": {"r_b1": params["r_12"]},
        "no resonator": {"r_g": 1e15},
        "trip points 30 mV high": trips,
        "DAC1 units 5 % apart": {"e_dac1_0": 0.05, "e_dac1_2": -0.05},
    }


def limits(config=ROOT / "signoff" / "livaro.toml"):
    """The max of each agreement row of the configuration, by figure name."""
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    out = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench == "mod_dc" and name in ("mean_code_diff_pct", "mean_y_diff_mv",
                                          "y_distribution_distance"):
            out[name] = row["max"]
    if len(out) != 3:
        raise MeasurementError(f"the configuration holds {len(out)} of the 3 agreement rows")
    return out


def runs(params, seeds, folder):
    return [run.simulate(params, run.dc(DC_INPUT), LENGTH, seed, folder=folder) for seed in seeds]


def spread(params, singles, folder):
    """Each figure of single runs against the pool, one list a figure."""
    pool = runs(params, POOL_SEEDS, folder)
    table = {}
    for single in runs(params, range(SINGLE_SEED, SINGLE_SEED + singles), folder):
        for name, value in agreement.figures(pool, single["code"], single["y"]).items():
            table.setdefault(name, []).append(value)
    return pool, table


def case_figures(params, pool, change, folder):
    """Median of each figure over CASE_RUNS runs of the changed model against the pool."""
    changed = {**params, **change}
    table = {}
    for single in runs(changed, range(CASE_SEED, CASE_SEED + CASE_RUNS), folder):
        for name, value in agreement.figures(pool, single["code"], single["y"]).items():
            table.setdefault(name, []).append(value)
    return {name: float(np.median(values)) for name, values in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("--singles", type=int, default=64)
    parser.add_argument("--folder", default="build/agreement_limits")
    args = parser.parse_args(argv)

    params = json.loads(Path(args.params).read_text())
    params.pop("figures", None)
    rows = limits()

    # spread of the model against itself
    print(f"agreement_limits: {args.singles} single runs against a pool of {len(POOL_SEEDS)}", flush=True)
    pool, table = spread(params, args.singles, args.folder)
    for name, values in table.items():
        print(f"  {name}: median {np.median(values):.4f}, 95th percentile "
              f"{np.percentile(values, 95):.4f}, largest {np.max(values):.4f}, limit {rows[name]}")

    # parameter errors against the limits
    for case, change in review_cases(params).items():
        found = case_figures(params, pool, change, args.folder)
        caught = [name for name, value in found.items() if value > rows[name]]
        print(f"  {case}: " + ", ".join(f"{name} {value:.4f}" for name, value in found.items())
              + (f"; caught by {', '.join(caught)}" if caught else "; not caught"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        sys.exit(f"agreement_limits: error: {err}")
