#!/usr/bin/env python3
# Calibration logic flow run
"""Runs rtl/cal_fsm.sv through the kit's stock OpenROAD flow on sky130hd into the
run folder (build/flow outside sign-off), times the routed design at four corners
with its extracted wires and prints the figures violations and worst_slack_ns."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.flow_report import read_flow, worst_slack  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

# The flow repairs at the slow and fast corners, and the routed design is timed at
# both temperatures of each. The slow libraries are 0.1 V under the lowest supply,
# because the kit has none between 1.60 V and 1.76 V. At 1.60 V the cold one is the
# slower (temperature inversion), so the flow repairs there.
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
SLOW_HOT_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_HOT_LIB = "sky130_fd_sc_hd__ff_100C_1v95.lib"

# The kit's extraction rules for the slow and the fast corners
RCX_DIR = "sky130A/libs.tech/openlane"
RCX_MAX_RULES = "rules.openrcx.sky130A.max.calibre"
RCX_MIN_RULES = "rules.openrcx.sky130A.min.calibre"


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
    for folder, name in [(LIB_DIR, lib) for lib in (SLOW_LIB, FAST_LIB, SLOW_HOT_LIB, FAST_HOT_LIB)] + \
            [(RCX_DIR, rules) for rules in (RCX_MAX_RULES, RCX_MIN_RULES)]:
        if not pdk_root or not Path(pdk_root, folder, name).is_file():
            raise MeasurementError(f"PDK_ROOT does not hold {name}")

    # Start from an empty work folder
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = Path(run_folder).resolve() / "orfs" if run_folder else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the stock flow to the end, two cores at most
    cores = min(len(os.sched_getaffinity(0)), 2)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), PROJECT_ROOT=str(ROOT),
               WORK_HOME=str(work), FLOW_HOME=flow_home,
               SLOW_LIB=f"{pdk_root}/{LIB_DIR}/{SLOW_LIB}", FAST_LIB=f"{pdk_root}/{LIB_DIR}/{FAST_LIB}")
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
    env.update(RESULTS_DIR=str(results), WORK_DIR=str(work),
               RCX_MAX_RULES=f"{pdk_root}/{RCX_DIR}/{RCX_MAX_RULES}",
               RCX_MIN_RULES=f"{pdk_root}/{RCX_DIR}/{RCX_MIN_RULES}",
               SLOW_HOT_LIB=f"{pdk_root}/{LIB_DIR}/{SLOW_HOT_LIB}",
               FAST_HOT_LIB=f"{pdk_root}/{LIB_DIR}/{FAST_HOT_LIB}")
    log("extracting the routed wires and timing them at four corners")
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
    for corner, names in report["unannotated"].items():
        log(f"{corner}: {len(names)} unannotated drivers, each an input port or without a load")
    for (corner, check), slack in report["slacks"].items():
        log(f"{corner} {check} slack {slack:.4f} ns")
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
