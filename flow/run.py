#!/usr/bin/env python3
# ============================================================================
# run.py      sevtank_ctrl through the kit's stock OpenROAD flow
# ============================================================================
"""Run from the project root: python3 flow/run.py [--dir DIR]

Runs the flow in $FLOW_HOME from synthesis to the final report with
flow/config.mk and flow/constraint.sdc, on as many cores as nproc gives,
then prints the flow bench's figures from its reports. A flow that stops,
a missing report or an unparsed line prints no figure and exits non-zero.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flowreport  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("error: the kit's flow is not found (FLOW_HOME)", file=sys.stderr)
        return 1
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 1

    work = Path(args.dir).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cores = len(os.sched_getaffinity(0))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"SEVTANK_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"]
    start = time.time()
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"flow: {time.time() - start:.0f} s on {cores} cores, log {work / 'make.log'}")
    if status != 0:
        print(f"error: the flow stopped with status {status}; see {work / 'make.log'}", file=sys.stderr)
        return 1

    try:
        found = flowreport.figures(work)
    except flowreport.FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# setup at the {found['setup_corner']} corner, hold at the {found['hold_corner']} corner")
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations",
                 "routed_cells", "routed_area_um2", "utilisation_pct", "die_area_um2"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
