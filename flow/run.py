#!/usr/bin/env python3
# Calibration logic flow run
"""Runs rtl/cal_fsm.sv through the kit's stock OpenROAD flow on sky130hd into
build/flow, times the routed design at the slow and fast corners and prints the
figures violations and worst_slack_ns."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.flow_report import read_flow, worst_slack  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def log(text):
    print(f"flow: {text}", flush=True)


def main():
    # Check the tools and the kit
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold the stock flow's Makefile")
    if not pdk_root or not Path(pdk_root, LIB_DIR, SLOW_LIB).is_file():
        raise MeasurementError("PDK_ROOT does not hold the sky130_fd_sc_hd libraries")

    # Start from an empty work folder
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the stock flow to the end, two cores at most
    cores = min(os.cpu_count() or 1, 2)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), PROJECT_ROOT=str(ROOT),
               WORK_HOME=str(work), FLOW_HOME=flow_home)
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    log(f"running the stock flow on {cores} cores, log in {work / 'flow.log'}")
    with open(work / "flow.log", "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasurementError(f"the flow stopped with exit code {result.returncode}; see {work / 'flow.log'}")
    log("flow finished")

    # Time the routed design at each corner with its extracted wires
    results = work / "results" / "sky130hd" / "cal_fsm" / "base"
    env.update(RESULTS_DIR=str(results), SLOW_LIB=f"{pdk_root}/{LIB_DIR}/{SLOW_LIB}",
               FAST_LIB=f"{pdk_root}/{LIB_DIR}/{FAST_LIB}",
               RCX_RULES=f"{flow_home}/platforms/sky130hd/rcx_patterns.rules")
    log("extracting the routed wires and timing them at the slow and fast corners")
    with open(work / "corners.rpt", "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "corners.tcl")],
                                cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasurementError(f"corner timing stopped with exit code {result.returncode}")

    # Read the reports
    report = read_flow(work / "logs" / "sky130hd" / "cal_fsm" / "base", work / "corners.rpt")
    for name, count in report["violations"].items():
        log(f"{name}: {count}")
    for (corner, check), slack in report["slacks"].items():
        log(f"{corner} {check} slack {slack:.3f} ns")
    log(f"{report['cells']} cells, {report['area_um2']:.0f} um2 of cells")
    print(f"violations = {sum(report['violations'].values())}")
    slack, (corner, check) = worst_slack(report["slacks"])
    log(f"worst slack: {check} at the {corner} corner")
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"cells = {report['cells']}")
    print(f"cell_area_um2 = {report['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as err:
        print(f"flow: error: {err}", file=sys.stderr)
        sys.exit(1)
