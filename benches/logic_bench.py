#!/usr/bin/env python3
# Calibration logic testbench and reset test
"""Compiles the self-checking testbench and the reset test of rtl/cal_fsm.sv around
the quantizer model with Icarus into the run folder, runs both and prints the
figures failures and unknown_outputs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.sim_log import read_figure  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

# The testbench drives the packed vectors that d_cosim sees, the reset test the ports
BENCHES = [
    ("benches/cal_fsm_tb.sv", ["model/quantizer.sv", "rtl/cal_fsm_pins.sv", "rtl/cal_fsm.sv"], "failures"),
    ("benches/cal_fsm_reset.sv", ["model/quantizer.sv", "rtl/cal_fsm.sv"], "unknown_outputs"),
]


def log(text):
    print(f"logic: {text}", flush=True)


def run_bench(bench, sources, figure, folder):
    """Compile and run one testbench; return its figure."""
    name = Path(bench).stem
    binary = folder / name
    log(f"compiling {bench}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), bench, *sources],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.stdout or result.stderr:
        print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"{bench} did not compile (exit code {result.returncode})")

    log(f"running {name}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    # Echo the log without its figure, which is printed once at the end
    for line in (result.stdout + result.stderr).splitlines():
        if not line.startswith(f"{figure} ="):
            print(f"{name}: {line}", flush=True)
    if result.returncode != 0:
        raise MeasurementError(f"{name} stopped with exit code {result.returncode}")
    return read_figure(result.stdout, figure, integer=True)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"missing tool: {tool}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run both before printing, so that a broken one leaves no figure at all
    figures = [(figure, run_bench(bench, sources, figure, folder)) for bench, sources, figure in BENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"logic: error: {err}", file=sys.stderr)
        sys.exit(1)
