#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def tail(path, lines=40):
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = WORK / "results" / PLATFORM / "xo_seq" / "base"
    logs = WORK / "logs" / PLATFORM / "xo_seq" / "base"
    env = dict(os.environ, FLOW_HOME=str(flow_home), PROJECT_ROOT=str(ROOT))
    started = time.monotonic()

    # Run the flow in a clean folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_log = WORK / "flow.log"
    print(f"running the flow in {WORK.relative_to(ROOT)}", flush=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"]
    with open(flow_log, "w") as log:
        flow = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if flow.returncode != 0:
        print(tail(flow_log))
        print(f"the flow failed with code {flow.returncode}, see {flow_log}")
        return 1
    print(f"flow done in {time.monotonic() - started:.0f} s", flush=True)

    # Time the routed design at each corner
    slacks = {}
    for corner, liberty in CORNERS.items():
        print(f"timing at the {corner} corner", flush=True)
        timing_env = dict(env, SEQ_RESULTS=str(results), SEQ_SDC=str(ROOT / "flow" / "xo_seq.sdc"),
                          SEQ_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty))
        timing = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                capture_output=True, text=True, env=timing_env)
        report = WORK / f"timing_{corner}.rpt"
        report.write_text(timing.stdout + timing.stderr)
        if timing.returncode != 0:
            print(tail(report))
            print(f"timing at the {corner} corner failed with code {timing.returncode}")
            return 1
        slacks[corner] = figures.worst_slacks(timing.stdout)

    violations = figures.route_violations((logs / "5_2_route.json").read_text())
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Print the figures
    print(f"flow time: {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner, 5% derate")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"flow figures failed: {error}")
        sys.exit(1)
