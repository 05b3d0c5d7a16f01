#!/usr/bin/env python3
"""Takes the MNC engine through the stock OpenROAD flow on sky130hd and times the result at each corner."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")

# Each corner is timed in its own session, with only its own Liberty loaded.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


def results_dir(work):
    return work / "results" / "sky130hd" / "mnc_engine" / "base"


def reports_dir(work):
    return work / "reports" / "sky130hd" / "mnc_engine" / "base"


def run(command, log, cwd, env=None):
    """Runs command with its output in log, and stops the script if it fails."""
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"flow_run: {command[0]} failed with exit code {done.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the engine's SystemVerilog")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow" / "work"), help="the flow's WORK_HOME")
    parser.add_argument("--cores", type=int, default=4)
    args = parser.parse_args(argv)

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"flow_run: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    rtl = Path(args.rtl).resolve()
    if not sorted(rtl.glob("*.sv")):
        sys.exit(f"flow_run: no SystemVerilog in {rtl}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"flow_run: {tool} is not on PATH")

    # A stale step would be taken as done, so every run starts empty.
    work = Path(args.work).resolve()
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # The flow runs from the work folder, because its final step leaves files in the current one.
    make = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={work}",
        f"NUM_CORES={args.cores}",
        f"RTL_DIR={rtl}",
        f"FLOW_DIR={FLOW}",
    ]
    start = time.monotonic()
    run(make + ["finish"], work / "flow.log", work)
    run(make + ["drc"], work / "drc.log", work)

    # corner timing
    for corner, liberty in CORNERS.items():
        env = dict(os.environ)
        env.update({
            "CORNER_LIB": str(Path(os.environ["PDK_ROOT"]) / LIBRARY / liberty),
            "RESULTS_DIR": str(results_dir(work)),
            "SDC_FILE": str(FLOW / "mnc_engine.sdc"),
            "REPORT": str(reports_dir(work) / f"timing_{corner}.rpt"),
        })
        command = ["openroad", "-no_init", "-exit", "-threads", str(args.cores), str(FLOW / "corner_sta.tcl")]
        run(command, work / f"sta_{corner}.log", work, env)

    minutes = (time.monotonic() - start) / 60
    (reports_dir(work) / "flow_time.rpt").write_text(f"flow_minutes {minutes:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
