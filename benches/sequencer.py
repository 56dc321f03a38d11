#!/usr/bin/env python3
"""Sequencer bench for signoff."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akaveil.timing import PARAMETERS, sequencer_defaults  # noqa: E402

RTL = "rtl/akaveil_sequencer.sv"

# WAKE_CYCLES, PRE_CYCLES and EVAL_CYCLES of each run, the design's own first
PARAMETER_SETS = [
    tuple(sequencer_defaults(ROOT / RTL)[name] for name in PARAMETERS),
    (5, 1, 2),
    (1, 2, 1),
    (0, 4, 13),
]

# Testbench, its result line and the figure it adds to
TESTBENCHES = [
    ("akaveil_sequencer_tb", "sequencer_failures", "failures"),
    ("akaveil_sequencer_reset_tb", "sequencer_reset_unknowns", "reset_unknowns"),
]


class BenchStopped(Exception):
    pass


def progress(message):
    print(f"sequencer: {message}", flush=True)


def echo(log):
    """Print a testbench's log, indented, so that no line can void the run."""
    for line in log.splitlines():
        if line.strip():
            print(f"    | {line}", flush=True)


def result(log, prefix):
    lines = [line.strip() for line in log.splitlines() if prefix in line]
    if not lines:
        raise BenchStopped(f"the testbench printed no {prefix} line")
    if len(lines) > 1:
        raise BenchStopped(f"the testbench printed {len(lines)} {prefix} lines")
    match = re.fullmatch(rf"{prefix} (\d+)", lines[0])
    if not match:
        raise BenchStopped(f"the {prefix} line is garbled: {lines[0]!r}")
    return int(match.group(1))


def run_tool(command, log_path, what):
    # A hung run is stopped by the testbench's own cycle bound, not by a clock
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = finished.stdout + finished.stderr
    log_path.write_text(log)
    if finished.returncode != 0:
        echo(log)
        raise BenchStopped(f"{what} ended with code {finished.returncode}, log in {log_path}")
    return log


def run_testbench(folder, testbench, prefix, parameters):
    wake, precharge, evaluation = parameters
    name = f"{testbench}_w{wake}_p{precharge}_e{evaluation}"
    vvp = folder / f"{name}.vvp"

    # Compile with the parameters set on the testbench
    command = ["iverilog", "-g2012"]
    for parameter, value in zip(PARAMETERS, parameters):
        command.append(f"-P{testbench}.{parameter}={value}")
    command += ["-o", str(vvp), RTL, f"benches/{testbench}.sv"]
    run_tool(command, folder / f"{name}.compile.log", f"iverilog on {testbench}")

    # Run it and read its one result line
    log = run_tool(["vvp", "-n", str(vvp)], folder / f"{name}.log", f"vvp on {testbench}")
    echo(log)
    return result(log, prefix)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            progress(f"{tool} is not on PATH, so the bench cannot run")
            return 1

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="sequencer_"))
    progress(f"working in {folder}")

    # Run both testbenches for every parameter set
    totals = {figure: 0 for _, _, figure in TESTBENCHES}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        for parameters in PARAMETER_SETS:
            wake, precharge, evaluation = parameters
            for testbench, prefix, figure in TESTBENCHES:
                progress(f"running {testbench} with WAKE_CYCLES {wake}, PRE_CYCLES {precharge}, "
                         f"EVAL_CYCLES {evaluation}")
                count = run_testbench(folder, testbench, prefix, parameters)
                progress(f"{testbench} found {count}")
                totals[figure] += count
    except BenchStopped as stop:
        progress(f"the bench stopped without a figure, because {stop}")
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    progress(f"{len(PARAMETER_SETS) * len(TESTBENCHES)} runs took {cpu_s:.2f} s of CPU")

    for figure, total in totals.items():
        print(f"{figure} = {total}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
