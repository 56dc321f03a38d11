#!/usr/bin/env python3
"""Sequencer place and route bench."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "akaveil_sequencer"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")
TAIL_LINES = 30


class FlowFailure(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "flow"
    return folder.resolve()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowFailure("FLOW_HOME is not set, and it must name the OpenROAD-flow-scripts flow folder")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowFailure(f"FLOW_HOME ({home}) holds no Makefile")
    return makefile


def run_flow(makefile, folder):
    # Remove earlier outputs so that no stale report is read
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # Keep TMPDIR short, because abc in Yosys hangs on a long one
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    log_path = folder / "flow.log"
    say(f"running the flow in {folder}, log in {log_path}")

    # Log make's output and name each stage as it starts
    start = time.monotonic()
    stage = re.compile(r"^Running \S+, stage (\S+)|^\S*synth\.sh \S+ \S*/(1_\S+)\.log")
    tail = []
    with open(log_path, "w") as log, subprocess.Popen(
        command, cwd=folder, env=environment, stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT, text=True, errors="replace",
    ) as process:
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line.rstrip()])[-TAIL_LINES:]
            match = stage.match(line)
            if match:
                say(f"{time.monotonic() - start:5.0f} s  {match.group(1) or match.group(2)}")
        status = process.wait()

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    if status != 0:
        for line in tail:
            say(f"| {line}")
        raise FlowFailure(f"make stopped with status {status}, and its log is {log_path}")


def read_metrics(path):
    if not path.is_file():
        raise FlowFailure(f"the metrics file {path.name} is missing")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise FlowFailure(f"the metrics file {path.name} can't be read ({problem})")


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowFailure(f"the metric {key} is missing")
    try:
        value = kind(metrics[key])
    except (TypeError, ValueError):
        raise FlowFailure(f"the metric {key} is not a number: {metrics[key]!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise FlowFailure(f"the metric {key} is not finite")
    return value


def corner_slack(path):
    if not path.is_file():
        raise FlowFailure(f"the corner slack report {path.name} is missing")
    pattern = re.compile(r"^(\S+) setup (\S+) hold (\S+)$")
    slack = {}
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowFailure(f"the corner slack report has no number in: {line}")
        if not (math.isfinite(setup) and math.isfinite(hold)) or max(abs(setup), abs(hold)) > 1e6:
            raise FlowFailure(f"the {match.group(1)} corner has no timed path")
        slack[match.group(1)] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowFailure(f"the corner slack report lacks {', '.join(missing)}")
    return slack


def check_derate(path):
    if not path.is_file():
        raise FlowFailure(f"the final constraints {path.name} are missing")
    text = path.read_text()
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", text, re.MULTILINE)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise FlowFailure(f"the final constraints lack the {side} derate of {factor}")


def drc_markers(path):
    if not path.is_file():
        raise FlowFailure(f"the route DRC report {path.name} is missing")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def judge(folder):
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"

    # Check that the routed layout was written
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowFailure(f"the routed layout {name} is missing")

    # Read the worst slack of each corner, with the derate
    check_derate(results / "6_1_fill.sdc")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    for corner, (setup, hold) in slack.items():
        say(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    setup = min(value[0] for value in slack.values())
    hold = min(value[1] for value in slack.values())

    # Compare with the flow's own worst slack over both corners
    finish = read_metrics(logs / "6_report.json")
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(finish, f"finish__timing__{name}__ws")
        if abs(flow_value - value) > 0.001:
            raise FlowFailure(f"the {name} slack by corner ({value}) differs from the flow's ({flow_value})")

    # Count the route and antenna violations
    route = read_metrics(logs / "5_2_route.json")
    drc = metric(route, "detailedroute__route__drc_errors", int)
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != drc:
        raise FlowFailure(f"the route DRC report holds {markers} markers, the metric {drc}")
    if not (reports / "drt_antennas.log").is_file():
        raise FlowFailure("the antenna report drt_antennas.log is missing")
    antenna = metric(route, "detailedroute__antenna__violating__nets", int)
    say(f"{drc} route DRC markers, {antenna} nets over the antenna ratio")

    # Report the cell count
    cells = metric(finish, "finish__design__instance__count__stdcell", int)
    registers = metric(finish, "finish__design__instance__count__class:sequential_cell", int)
    say(f"{cells} cells without fill, of which {registers} registers")
    return setup, hold, drc + antenna


def main():
    try:
        makefile = flow_home()
        folder = run_folder()
        run_flow(makefile, folder)
        setup, hold, violations = judge(folder)
    except FlowFailure as failure:
        say(str(failure))
        say("stopped without figures")
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
