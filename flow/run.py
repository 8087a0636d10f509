#!/usr/bin/env python3
"""Counter through the kit's stock OpenROAD flow, then timed at the slow and fast Liberty one at a time."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
DESIGN = "freq_counter"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A worst slack this large means that nothing was timed.
NO_PATHS_NS = 1e6


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def stage_dirs(work):
    return {kind: os.path.join(work, kind, PLATFORM, DESIGN, "base") for kind in ("logs", "reports", "results")}


def run_flow(work, flow_home):
    # Every run starts from an empty tree, since make would keep old stages.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, kind), ignore_errors=True)

    # Yosys's abc can hang with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    with open(os.path.join(work, "flow.log"), "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work}/flow.log")


def read_metrics(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from error


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


def route_violations(path):
    """Detailed-route DRC errors and antenna-violating nets of the routed design."""
    metrics = read_metrics(path)
    drc = metric(metrics, "detailedroute__route__drc_errors", path)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", path)
    return int(drc), int(antenna)


def run_sta(corner, work, flow_home):
    dirs = stage_dirs(work)
    env = dict(os.environ,
               RESULTS_DIR=dirs["results"],
               LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", LIBERTY[corner]),
               SDC_PATH=os.path.join(FLOW_DIR, "constraint.sdc"))
    log = os.path.join(work, f"sta_{corner}.log")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(FLOW_DIR, "slack.tcl")]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit code {result.returncode}, see {log}")
    return corner_slack(text, log)


def corner_slack(text, source):
    """Worst of setup and hold slack, both slacks and the electrical violations, from slack.tcl's log."""
    if re.search(r"^\[?ERROR|^Error", text, re.M):
        raise FlowError(f"{source} holds an error")

    # A timer warning, such as a constraint whose object matched nothing, voids the figures.
    warning = re.search(r"^\[WARNING STA-.*$", text, re.M)
    if warning:
        raise FlowError(f"{source}: {warning.group(0)}")

    found = {}
    for name in ("setup", "hold", "unannotated", "electrical"):
        lines = re.findall(rf"^figure {name} (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"{source} has {len(lines)} '{name}' lines, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise FlowError(f"{source}: '{lines[0]}' is not a number") from None
        if not math.isfinite(found[name]):
            raise FlowError(f"{source}: {name} is {lines[0]}")
    for name in ("setup", "hold"):
        if abs(found[name]) >= NO_PATHS_NS:
            raise FlowError(f"{source}: no {name} path was timed")
    if found["unannotated"] != 0:
        raise FlowError(f"{source}: {found['unannotated']:.0f} driven nets have no parasitics")
    return min(found["setup"], found["hold"]), found["setup"], found["hold"], int(found["electrical"])


def main():
    work = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else environment("SIGNOFF_DIR"))
    flow_home = environment("FLOW_HOME")
    os.makedirs(work, exist_ok=True)

    # Flow
    start = time.monotonic()
    run_flow(work, flow_home)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    dirs = stage_dirs(work)
    drc, antenna = route_violations(os.path.join(dirs["logs"], "5_2_route.json"))
    finish = os.path.join(dirs["logs"], "6_report.json")
    cells = int(metric(read_metrics(finish), "finish__design__instance__count__stdcell", finish))
    print(f"flow: {cells} cells, {drc} route DRC errors, {antenna} antenna nets, "
          f"{wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")

    # Timing, one corner a session
    slacks = {}
    for corner in LIBERTY:
        slacks[corner], setup, hold, electrical = run_sta(corner, work, flow_home)
        print(f"flow: {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns, "
              f"{electrical} slew, capacitance or fanout violations")

    print(f"route_violations = {drc + antenna}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: failure: {error}")
        sys.exit(1)
