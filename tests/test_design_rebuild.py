# Loop design rebuild tests
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build(folder, perturb):
    env = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
           "LIVARO_DESIGN_GRID": "reduced", "LIVARO_DESIGN_PERTURB": perturb}
    run = subprocess.run([sys.executable, str(ROOT / "design" / "livaro_design.py"), str(folder)],
                         capture_output=True, text=True, env=env, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: (folder / name).read_text() for name in ("coefficients.toml", "values.spice")}


def test_rounding_level_change_leaves_the_files(tmp_path):
    # The reduced grid holds only the committed NTF, so this is not the full search of
    # make design; it runs the fit, b1, every stability run and the value rounding.
    print("building the loop design twice, the second with every input scaled by 1 + 1e-12")
    plain = build(tmp_path / "plain", "0")
    moved = build(tmp_path / "moved", "1e-12")
    for name in plain:
        assert plain[name] == moved[name], f"{name} follows a change at the rounding level"


def test_rounding_edge_fails_loudly():
    sys.path.insert(0, str(ROOT / "design"))
    import livaro_design

    print("checking the rounding of written figures near and away from an edge")
    assert livaro_design.on_grid(45.62, 0.1, "sqnr") == 45.6
    assert livaro_design.settled(1.09348, 3, "a") == 1.09
    for value in (45.6499, 45.65001):
        try:
            livaro_design.on_grid(value, 0.1, "sqnr")
        except SystemExit:
            continue
        raise AssertionError(f"{value} near a rounding edge passed")
