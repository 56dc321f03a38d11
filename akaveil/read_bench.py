"""Read bench"""

from __future__ import annotations

import math
import os
import re
import resource
import select
import subprocess
import sys
import time
from collections.abc import Callable, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from akaveil import macro_bench, measure, timing, waveforms

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
FORCED_ROW = 7
RAILS = ("vbias", "vbleed", "vmid", "vnw", "vpw")
LATCH = ROOT / "spice" / "akaveil_latch.spice"

# Line drive, as the sequencer's bridges drive the macro
CLOCK_S = timing.CLOCK_NS * 1e-9
EDGE_S = 1e-9
SOURCE_OHMS = 1000
SOURCE_LOAD_F = 5e-15

# A line across 16 columns carries the same wire as in the macro. The latch
# output drives the next stage's input, as in the column's supply bench.
LINE_WIRE = "sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"
BIT_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"

# Sampling around an edge, from its crossing of vdd/2 on the column's side.
# 1 ns after the crossing every line has finished its edge at every corner. At
# tt and ff_hot the latch with no cell selected has then begun to regenerate,
# so the STROBE rise includes the start of its kickback there.
KICK_BEFORE_S = 2e-9
KICK_AFTER_S = 1e-9
STROBE_LEAD_S = 2e-9
BIT_LEAD_S = 1e-9
RAIL_FRACTION = 0.1
EDGE_NAMES = ("pre_rise", "pre_fall", "strobe_rise", "strobe_fall")

# Forced cell, run A at three times its noise and run B against stage 3
FORCED_STAGE1_B_V = 3e-3
FORCED_STAGE3_B_V = -10e-3
FORCED_SIGMAS = measure.MARGINAL_SIGMAS
SHIFT_STEP_V = 5e-3
SHIFT_LIMIT_V = 0.3
TRIP_TOLERANCE_V = 5e-6
SHIFT_SETTLED_V = 10e-6
FORCE_PASSES = 5
SOLVE_EVALUATIONS = 40

# Latch offset by bisection of the input difference
LATCH_RANGE_V = 0.08
LATCH_RESOLUTION_V = 5e-6
LATCH_SHIFT_V = 10e-3
LATCH_STROBE_S = 2e-9
LATCH_SETTLE_S = 10e-9
LATCH_NODES = ("p1", "p2", "op", "on")

# Session time-out for one command
COMMAND_TIMEOUT_S = 600.0


class BenchError(Exception):
    """A run whose figures cannot be trusted."""


def progress(message: str) -> None:
    print(f"read: {message}", flush=True)


# ngspice session

class Session:
    """One ngspice process in pipe mode, fed command by command."""

    ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|aborted", re.I)

    def __init__(self, deck: str, folder: Path, name: str):
        self.folder = Path(folder)
        self.name = name
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.cpu = 0.0
        self.count = 0
        progress(f"starting ngspice on {self.path.name}")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.buffer = b""
        self.run("set num_threads=1")

    def run(self, *commands: str) -> str:
        """Send commands and return what ngspice printed, refusing any error."""
        self.count += 1
        sentinel = f"read_bench_done_{self.count}"
        text = "\n".join([*commands, f"echo {sentinel}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice on {self.path.name} stopped; see {self.name}.log") from None
        output = self._read_until(sentinel)
        self.log.write(output)
        self.log.flush()
        bad = [line for line in output.splitlines() if self.ERROR.search(line)]
        if bad:
            raise BenchError(f"ngspice on {self.path.name}: {bad[0].strip()}; see {self.name}.log")
        return output

    def _read_until(self, sentinel: str) -> str:
        deadline = time.monotonic() + COMMAND_TIMEOUT_S
        stream = self.process.stdout
        marker = sentinel.encode()
        while True:
            lines = self.buffer.split(b"\n")
            for index, line in enumerate(lines[:-1]):
                if line.strip() == marker:
                    output = b"\n".join(lines[:index])
                    self.buffer = b"\n".join(lines[index + 1:])
                    return output.decode(errors="replace") + "\n"
            left = deadline - time.monotonic()
            if left <= 0:
                self.close()
                raise BenchError(f"ngspice on {self.path.name} did not answer within {COMMAND_TIMEOUT_S:.0f} s")
            ready, _, _ = select.select([stream], [], [], left)
            if not ready:
                continue
            chunk = os.read(stream.fileno(), 65536)
            if not chunk:
                self.log.write(self.buffer.decode(errors="replace"))
                self.close()
                raise BenchError(f"ngspice on {self.path.name} ended early; see {self.name}.log")
            self.buffer += chunk

    def values(self, *commands: str) -> dict[str, float]:
        try:
            return waveforms.read_op_values(self.run(*commands))
        except waveforms.WaveformError as error:
            raise BenchError(f"ngspice on {self.path.name}: {error}") from None

    def close(self) -> float:
        """End ngspice and return its CPU time in seconds."""
        if self.log.closed:
            return self.cpu
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.log.close()
        progress(f"{self.name} took {self.cpu:.1f} s of CPU")
        return self.cpu


def value_of(values: dict[str, float], name: str) -> float:
    try:
        return values[name.lower()]
    except KeyError:
        raise BenchError(f"ngspice printed no {name}") from None


# Column naming

@dataclass
class Column:
    """Node and device names of the column instance xcolumn, drawn and flat or schematic."""

    flat: bool

    @classmethod
    def from_netlist(cls, netlist_text: str) -> Column:
        _, lines = macro_bench.subcircuit(netlist_text, "akaveil_column")
        return cls(flat=not any(line.split()[-1].lower() == "akaveil_cell" for line in lines))

    def cell(self, row: int, node: str) -> str:
        separator = "_" if self.flat else "."
        return f"xcolumn.xcell{row}{separator}{node}"

    @property
    def read(self) -> str:
        return "xcolumn.read"

    @property
    def vmidl(self) -> str:
        return "xcolumn.xlatch_vmidl" if self.flat else "xcolumn.xlatch.vmidl"

    @property
    def vvdd(self) -> str:
        return "xcolumn.vvdd"


KIT_FET = re.compile(r"sky130_fd_pr__[np]fet\w*")


def kit_devices(lines: Sequence[str]) -> list[tuple[str, str, list[str], dict[str, float]]]:
    """Kit MOSFETs of subcircuit lines as (instance, model, terminals, geometry)."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        index = next((i for i, word in enumerate(words) if KIT_FET.fullmatch(word.lower())), None)
        if index is None or index < 5:
            continue
        terminals = [word.lower() for word in words[1:5]]
        geometry = {}
        for word in words[index + 1:]:
            key, _, number = word.partition("=")
            try:
                geometry[key.lower()] = float(number)
            except ValueError:
                continue
        found.append((words[0].lower(), words[index].lower(), terminals, geometry))
    return found


def cell_devices(netlist_text: str, column: Column, row: int) -> dict[str, list[str]]:
    """Device paths of one cell's three stages, for ngspice's @device[parameter]."""
    if column.flat:
        _, lines = macro_bench.subcircuit(netlist_text, "akaveil_column")
        prefix, names = "m.xcolumn", {node: f"xcell{row}_{node}" for node in ("vm1", "v2", "v3")}
    else:
        _, lines = macro_bench.subcircuit(netlist_text, "akaveil_cell")
        prefix, names = f"m.xcolumn.xcell{row}", {node: node for node in ("vm1", "v2", "v3")}
    stages = {"stage1": [], "stage2": [], "stage3": []}
    for instance, model, (drain, gate, source, _), _ in kit_devices(lines):
        channel = (drain, source)
        if gate == names["vm1"] and names["vm1"] in channel:
            stage = "stage1"
        elif gate == names["vm1"] and names["v2"] in channel:
            stage = "stage2"
        elif gate == names["v2"] and names["v3"] in channel:
            stage = "stage3"
        else:
            continue
        stages[stage].append(f"{prefix}.{instance}.m{model}")
    for stage, paths in stages.items():
        nfets = sum("nfet" in path for path in paths)
        if nfets == 0 or nfets != len(paths) - nfets:
            raise BenchError(f"cell {row} has {nfets} NMOS and {len(paths) - nfets} PMOS in {stage}, "
                             "the bench needs matched pairs")
    if len(stages["stage1"]) != 2 or len(stages["stage2"]) != 2:
        raise BenchError(f"cell {row} needs one pair in each of stages 1 and 2")
    return stages


# Sequence

def schedule(parameters: dict[str, int], cycles: Sequence[int | None]) -> dict[str, list[tuple[float, int]]]:
    """Level changes of PRE, STROBE and each ROW, as (time, level) after a level at time 0.

    The wake wait holds PRE high, as the sequencer does, and is followed by one
    idle cycle with PRE low, so that the first cycle opens on a PRE rise. Each
    cycle then raises PRE, drops it after PRE_CYCLES as its row (None for no
    row) rises, raises STROBE after EVAL_CYCLES more, and drops STROBE and the
    row at the capture cycle.
    """
    for name in timing.PARAMETERS:
        if not isinstance(parameters.get(name), int) or parameters[name] < (0 if name == "WAKE_CYCLES" else 1):
            raise BenchError(f"sequencer parameter {name} is {parameters.get(name)!r}")
    period = timing.row_cycles(parameters) * CLOCK_S
    start = (parameters["WAKE_CYCLES"] + 2) * CLOCK_S
    changes = {"pre": [(0.0, 1), (start - CLOCK_S, 0)], "strobe": [(0.0, 0)]}
    changes |= {f"row{r}": [(0.0, 0)] for r in range(ROWS)}
    for index, row in enumerate(cycles):
        begin = start + index * period
        strobe = begin + (parameters["PRE_CYCLES"] + parameters["EVAL_CYCLES"]) * CLOCK_S
        release = begin + parameters["PRE_CYCLES"] * CLOCK_S
        changes["pre"] += [(begin, 1), (release, 0)]
        changes["strobe"] += [(strobe, 1), (strobe + CLOCK_S, 0)]
        if row is not None:
            changes[f"row{row}"] += [(release, 1), (strobe + CLOCK_S, 0)]
    return changes


def schedule_stop(parameters: dict[str, int], cycles: Sequence[int | None]) -> float:
    return (parameters["WAKE_CYCLES"] + 2) * CLOCK_S + len(cycles) * timing.row_cycles(parameters) * CLOCK_S


def pwl(changes: Sequence[tuple[float, int]]) -> str:
    """PWL text of a logic line with EDGE_S ramps that start at each change."""
    points = [f"0 {{{changes[0][1]}*vdd}}"]
    level = changes[0][1]
    for at, new in changes[1:]:
        points.append(f"{at:.12g} {{{level}*vdd}} {at + EDGE_S:.12g} {{{new}*vdd}}")
        level = new
    return "PWL(" + " ".join(points) + ")"


# Decks

def rails_deck(header: str, netlist: str) -> str:
    lines = ["* akaveil read bench awake rails", f'.include "{header}"', f'.include "{netlist}"']
    lines += ["xreference vdda 0 en vbp loop loop akaveil_reference",
              "xbias vdda 0 en vbp vbias vmid vbleed vnw vpw akaveil_bias",
              "vdda vdda 0 {vdd}", "ven en 0 {vdd}", ".end"]
    return "\n".join(lines) + "\n"


def column_deck(header: str, netlist: str, rails: dict[str, float], changes: dict[str, list]) -> str:
    rows = " ".join(f"row{r}" for r in range(ROWS))
    inputs = " ".join(f"row_in{r}" for r in range(ROWS))
    lines = ["* akaveil read bench column", f'.include "{header}"', f'.include "{netlist}"']

    # Place the column first. This deck holds one column alone, so its draw is
    # another die than the macro's, and its cells are not the enrolled key's.
    lines.append(f"xcolumn vdda 0 en_b vbias vbleed vmid vnw vpw {rows} pre strobe bit akaveil_column")
    lines.append(f"xdrivers vddd 0 en {inputs} pre_in strobe_in en_b {rows} pre strobe akaveil_drivers")

    # Supplies and the awake rails
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "ven en 0 {vdd}"]
    lines += [f"v{name} {name} 0 {rails[name]:.9g}" for name in RAILS]

    # Drive the inputs through the source resistance
    for name, wave in changes.items():
        node = f"{name.replace('row', 'row_in')}" if name.startswith("row") else f"{name}_in"
        lines += [f"vsrc_{name} src_{name} 0 {pwl(wave)}", f"rsrc_{name} src_{name} {node} {SOURCE_OHMS}",
                  f"csrc_{name} {node} 0 {SOURCE_LOAD_F:g}"]

    # Load the lines and the latch output
    lines += [f"xwire_{name} {name} 0 {LINE_WIRE}" for name in ["pre", "strobe", *(f"row{r}" for r in range(ROWS))]]
    lines += [f"xload bit 0 {BIT_LOAD}", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(header: str, latch: Path, vmid: float) -> str:
    lines = ["* akaveil read bench latch offset", f'.include "{header}"', f'.include "{latch}"']
    lines += ["xlatch vdda 0 en_b pre strobe vmid read bit akaveil_latch",
              "vdda vdda 0 {vdd}", "ven_b en_b 0 0", "vpre pre 0 {vdd}", f"vmid vmid 0 {vmid:.9g}",
              "vdiff read vmid dc 0",
              f"vstrobe strobe 0 PWL(0 0 {LATCH_STROBE_S:g} 0 {LATCH_STROBE_S + EDGE_S:g} {{vdd}})",
              f"xload bit 0 {BIT_LOAD}"]

    # Read the kit's threshold mismatch coefficients back through two sources
    lines += ["vsigma_n sigma_n 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor}",
              "vsigma_p sigma_p 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor}", ".end"]
    return "\n".join(lines) + "\n"


# Edges and samples

def line_edges(time, pre, strobe, vdd: float, cycles: int) -> dict[str, np.ndarray]:
    """Crossings of PRE and STROBE through vdd/2 for each cycle, checked against the schedule."""
    time, pre, strobe = checked(time, pre, strobe)
    rises = measure.crossings(time, pre, vdd / 2)
    falls = measure.crossings(time, pre, vdd / 2, rising=False)
    strobe_rises = measure.crossings(time, strobe, vdd / 2)
    strobe_falls = measure.crossings(time, strobe, vdd / 2, rising=False)
    counts = {"PRE rises": (rises.size, cycles), "PRE falls": (falls.size, cycles + 1),
              "STROBE rises": (strobe_rises.size, cycles), "STROBE falls": (strobe_falls.size, cycles)}
    for name, (found, expected) in counts.items():
        if found != expected:
            raise BenchError(f"{name} {found} times, the read has {expected}")
    edges = {"pre_rise": rises, "pre_fall": falls[1:], "strobe_rise": strobe_rises, "strobe_fall": strobe_falls}
    order = np.stack([falls[:-1], rises, falls[1:], strobe_rises, strobe_falls])
    if np.any(np.diff(order, axis=0) <= 0) or np.any(rises[1:] <= strobe_falls[:-1]):
        raise BenchError("PRE and STROBE edges are out of the sequencer's order")
    return edges


def checked(time, *waves) -> list[np.ndarray]:
    """Waveforms as finite arrays on the time axis, which must rise."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise BenchError("time must be a finite, non-decreasing axis of 2 points or more")
    arrays = [time]
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise BenchError(f"a waveform has {wave.size} points or values that are not finite, time has {time.size}")
        arrays.append(wave)
    return arrays


def difference_mv(time, read, vmidl, at) -> np.ndarray:
    """READ minus VMIDL at the given times, mV."""
    time, read, vmidl = checked(time, read, vmidl)
    try:
        return 1e3 * (measure.sample(time, read, at) - measure.sample(time, vmidl, at))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def edge_kick_mv(time, read, vmidl, edge: float) -> float:
    """Magnitude of the change of READ minus VMIDL across an edge, mV."""
    before, after = difference_mv(time, read, vmidl, [edge - KICK_BEFORE_S, edge + KICK_AFTER_S])
    return float(abs(after - before))


def cycle_kicks(time, read, vmidl, edges: dict[str, np.ndarray], cycle: int = 0) -> dict[str, float]:
    return {name: edge_kick_mv(time, read, vmidl, float(edges[name][cycle])) for name in EDGE_NAMES}


def worst_kick(kicks: dict[str, float]) -> tuple[str, float]:
    """The edge with the largest kick, which every edge of the cycle must have."""
    if set(kicks) != set(EDGE_NAMES):
        raise BenchError(f"kicks of {sorted(kicks)}, the cycle has {list(EDGE_NAMES)}")
    name = max(EDGE_NAMES, key=lambda edge: kicks[edge])
    return name, float(kicks[name])


@dataclass
class RowRead:
    """One cycle's READ minus VMIDL (mV) and its latch output."""

    release_mv: float
    strobe_mv: float
    bit_volts: float
    bit: int
    at_rail: bool


def row_reads(time, read, vmidl, bit, edges: dict[str, np.ndarray], vdd: float) -> list[RowRead]:
    """READ minus VMIDL as PRE falls and before the strobe, and the bit before the capture edge.

    The release is taken 2 ns before PRE falls, the level that the precharge
    leaves against the selected cell. A railed cell pulls READ by several mV a
    ns once PRE has fallen, so a later sample would time the cell instead, and
    the fall's own kick is the empty cycle's.
    """
    release = difference_mv(time, read, vmidl, edges["pre_fall"] - KICK_BEFORE_S)
    strobe = difference_mv(time, read, vmidl, edges["strobe_rise"] - STROBE_LEAD_S)
    time, bit = checked(time, bit)
    try:
        volts = measure.sample(time, bit, edges["strobe_fall"] - BIT_LEAD_S)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return [RowRead(float(r), float(s), float(v), int(v > vdd / 2),
                    bool(v <= RAIL_FRACTION * vdd or v >= (1 - RAIL_FRACTION) * vdd))
            for r, s, v in zip(release, strobe, volts)]


def expected_bits(stage3, vmid: float) -> np.ndarray:
    """The operating point's bit of each cell, 1 where its stage-3 output is above VMID."""
    stage3 = np.asarray(stage3, dtype=float)
    if stage3.shape != (ROWS,) or not np.all(np.isfinite(stage3)) or not math.isfinite(vmid):
        raise BenchError(f"the operating point needs {ROWS} finite stage-3 outputs and a finite VMID")
    return (stage3 > vmid).astype(int)


def misreads(reads: Sequence[RowRead], expected, marginal) -> np.ndarray:
    """Non-marginal cells whose bit is off a rail or against the operating point."""
    expected = np.asarray(expected)
    marginal = np.asarray(marginal)
    if len(reads) != ROWS or expected.shape != (ROWS,) or marginal.shape != (ROWS,) or marginal.dtype != bool:
        raise BenchError(f"misreads need {ROWS} reads, expected bits and marginal flags")
    if not np.all(np.isin(expected, (0, 1))) or any(read.bit not in (0, 1) for read in reads):
        raise BenchError("bits must be 0 or 1")
    wrong = np.array([not read.at_rail or read.bit != bit for read, bit in zip(reads, expected)])
    return wrong & ~marginal


def side_margin_mv(strobe_mv, expected) -> np.ndarray:
    """READ minus VMIDL before the strobe, positive on the operating point's side."""
    strobe_mv = np.asarray(strobe_mv, dtype=float)
    expected = np.asarray(expected)
    if strobe_mv.shape != expected.shape or not np.all(np.isin(expected, (0, 1))) or not np.all(np.isfinite(strobe_mv)):
        raise BenchError("side margins need a finite difference and a bit of 0 or 1 for each cell")
    return np.where(expected == 1, 1.0, -1.0) * strobe_mv


def smallest_margin_mv(sides, marginal) -> float:
    """The smallest side margin over the cells that are not marginal."""
    sides = np.asarray(sides, dtype=float)
    decided = ~np.asarray(marginal, dtype=bool)
    if sides.shape != decided.shape or not np.any(decided):
        raise BenchError("no decided cell to take a margin from")
    return float(np.min(sides[decided]))


def release_worst_mv(reads: Sequence[RowRead]) -> float:
    """The largest magnitude of READ minus VMIDL as PRE falls."""
    if not reads:
        raise BenchError("no rows to judge the release by")
    return max(abs(read.release_mv) for read in reads)


# Root finding

def find_root(function: Callable[[float], float], start: float, step: float, tolerance: float,
              limit: float = SHIFT_LIMIT_V, evaluations: int = SOLVE_EVALUATIONS) -> float:
    """Root of a monotonic function: bracket from start along the secant, then the Illinois method."""
    if not step > 0 or not tolerance > 0:
        raise BenchError("the root search needs a positive step and tolerance")
    count = 0

    def call(x):
        nonlocal count
        count += 1
        if count > evaluations:
            raise BenchError(f"no root within {evaluations} evaluations")
        value = float(function(x))
        if not math.isfinite(value):
            raise BenchError(f"the function is not finite at {x!r}")
        return value

    a, fa = start, call(start)
    if abs(fa) <= tolerance:
        return a
    b, fb = start + step, call(start + step)

    # Bracket along the secant, overshot by half so that a good guess still
    # brackets the root, but growing at most fourfold a step, because a railed
    # output makes the secant far too flat
    while fa * fb > 0:
        if abs(fb) <= tolerance:
            return b
        last = b - a
        slope = (fb - fa) / last
        jump = -1.5 * fb / slope if slope != 0 else 2 * last
        jump = math.copysign(min(abs(jump), 4 * abs(last)), jump)
        guess = min(max(b + jump, start - limit), start + limit)
        if guess == b:
            raise BenchError(f"no sign change within {limit:g} of {start:g}")
        a, fa, b, fb = b, fb, guess, call(guess)

    # Narrow the bracket
    while True:
        x = b - fb * (b - a) / (fb - fa)
        fx = call(x)
        if abs(fx) <= tolerance:
            return x
        if fx * fb < 0:
            a, fa = b, fb
        else:
            fa = fa / 2
        b, fb = x, fx


def bisect(decide: Callable[[float], bool], low: float, high: float, resolution: float) -> tuple[float, bool]:
    """Input at which decide changes between low and high, by bisection, and whether it turns to True.

    A latch with its inputs swapped turns the other way, and is still measured.
    """
    if not high > low or not resolution > 0:
        raise BenchError("the bisection needs a rising interval and a positive resolution")
    at_low = decide(low)
    if decide(high) == at_low:
        raise BenchError(f"the decision does not change between {low:.6g} and {high:.6g}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), not at_low


# Forced cell

@dataclass
class CellState:
    vm1: float
    v2: float
    v3: float


@dataclass
class Forced:
    """Threshold shifts of stages 1 and 3 that give a cell a chosen offset at each stage."""

    stage1_v: float
    stage3_v: float
    shift1_v: float
    shift3_v: float
    trip2_v: float
    state: CellState


def stage2_trip(evaluate: Callable[[float, float], CellState], shift3: float = 0.0,
                start: float = 0.0) -> tuple[float, float]:
    """Stage 1's shift at which V2 equals VM1, and that trip point of stage 2."""
    shift = find_root(lambda x: evaluate(x, shift3).v2 - evaluate(x, shift3).vm1, start, SHIFT_STEP_V,
                      TRIP_TOLERANCE_V)
    return shift, evaluate(shift, shift3).vm1


def force_offsets(evaluate: Callable[[float, float], CellState], stage1_v: float, stage3_v: float,
                  trip: tuple[float, float] | None = None) -> Forced:
    """Shifts that set VM1 - VM2 to stage1_v and VM3 - VM2 to stage3_v.

    evaluate(shift1, shift3) gives the cell's operating point with stage 1's
    devices shifted by shift1 and stage 3's by shift3. Stage 2 keeps the die's
    own devices, so its trip point VM2, where V2 equals VM1, is found by
    shifting stage 1. Stage 3's trip point is set where V3 equals V2 with V2
    held at the target by stage 1.

    Stage 3's shift moves VM2 as well, by some 40 uV at ss_cold through the
    current that stage 3 draws from VVDD. That is 6% of run A's stage-1 target
    and moves V2 by some 0.6 mV, so VM2, the held V2 and stage 3's shift are
    found again until the shift settles, and stage 1 is placed last.
    """
    shift2, trip2 = trip if trip is not None else stage2_trip(evaluate)

    # Hold V2 at stage 3's target trip point and move stage 3 onto it, until stage 3's shift settles
    shift3 = 0.0
    for _ in range(FORCE_PASSES):
        target3 = trip2 + stage3_v
        hold = find_root(lambda x: evaluate(x, shift3).v2 - target3, shift2, SHIFT_STEP_V / 10, TRIP_TOLERANCE_V)
        moved = find_root(lambda x: evaluate(hold, x).v3 - evaluate(hold, x).v2, shift3, SHIFT_STEP_V,
                          TRIP_TOLERANCE_V)
        shift2, trip2 = stage2_trip(evaluate, moved, shift2)
        settled = abs(moved - shift3) <= SHIFT_SETTLED_V
        shift3 = moved
        if settled:
            break
    else:
        raise BenchError(f"stage 3's shift still moves after {FORCE_PASSES} passes")

    # Place VM1 above or below stage 2's trip point
    shift1 = find_root(lambda x: evaluate(x, shift3).vm1 - trip2 - stage1_v, shift2, SHIFT_STEP_V / 10,
                       TRIP_TOLERANCE_V / 10)
    return Forced(stage1_v, stage3_v, shift1, shift3, trip2, evaluate(shift1, shift3))


class ForcedCell:
    """Operating points of the column with one cell's stages shifted through delvto.

    The kit's MOSFET subcircuits pass no threshold shift of their own, but they
    put the die's threshold draw on the BSIM4 instance parameter delvto. Each
    device keeps its drawn value, and the shift is added to it with alter.
    """

    def __init__(self, session: Session, devices: dict[str, list[str]], column: Column, row: int):
        self.session, self.devices, self.column, self.row = session, devices, column, row
        names = [f"@{path}[delvto]" for paths in devices.values() for path in paths]
        values = session.values("print " + " ".join(names))
        self.drawn = {path: value_of(values, f"@{path}[delvto]") for paths in devices.values() for path in paths}
        self.cache: dict[tuple[float, float], CellState] = {}

    def apply(self, shift1: float, shift3: float) -> None:
        commands = []
        for stage, shift in (("stage1", shift1), ("stage3", shift3)):
            commands += [f"alter @{path}[delvto] = {self.drawn[path] + shift:.12g}" for path in self.devices[stage]]
        self.session.run(*commands)

    def __call__(self, shift1: float, shift3: float) -> CellState:
        key = (round(shift1, 12), round(shift3, 12))
        if key not in self.cache:
            self.apply(shift1, shift3)
            nodes = [f"v({self.column.cell(self.row, node)})" for node in ("vm1", "v2", "v3")]
            values = self.session.values("op", "print " + " ".join(nodes))
            self.cache[key] = CellState(*(value_of(values, node) for node in nodes))
        return self.cache[key]


# Latch offset

def kit_vth_sigma(model: str, length: float, width: float, coefficients: dict[str, float]) -> float:
    """One device's threshold mismatch sigma in volts, as the kit's continuous FET models draw it.

    The NMOS draw is scaled by the model's geometry factor and the PMOS draw is
    not (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 subcircuits).
    """
    if not length > 0 or not width > 0:
        raise BenchError(f"{model} has no positive length and width")
    area = math.sqrt(length * width)
    if model == "sky130_fd_pr__nfet_01v8":
        shape = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                 * (0.001 * 56 / (width * length) + 0.999))
        return coefficients["nfet"] / area * shape
    if model == "sky130_fd_pr__pfet_01v8":
        return coefficients["pfet"] / area
    raise BenchError(f"no mismatch rule for {model}")


def offset_sigma(sensitivities: dict[str, float], sigmas: dict[str, float]) -> float:
    """Input-referred offset sigma from each device's sensitivity and threshold sigma."""
    if not sensitivities or set(sensitivities) != set(sigmas):
        raise BenchError("every device needs both a sensitivity and a sigma")
    total = 0.0
    for name, slope in sensitivities.items():
        if not math.isfinite(slope) or not math.isfinite(sigmas[name]) or sigmas[name] < 0:
            raise BenchError(f"{name}: sensitivity {slope!r} or sigma {sigmas[name]!r} is not usable")
        total += (slope * sigmas[name]) ** 2
    return math.sqrt(total)


def latch_devices(latch_text: str) -> list[tuple[str, str, float, float]]:
    """Latch devices with a channel terminal on its decision nodes, as (path, model, l, w)."""
    _, lines = macro_bench.subcircuit(latch_text, "akaveil_latch")
    found = []
    for instance, model, (drain, _, source, _), geometry in kit_devices(lines):
        if drain in LATCH_NODES or source in LATCH_NODES:
            if "l" not in geometry or "w" not in geometry:
                raise BenchError(f"latch device {instance} has no l and w")
            found.append((f"m.xlatch.{instance}.m{model}", model, geometry["l"], geometry["w"]))
    if len(found) < 4:
        raise BenchError(f"the latch has {len(found)} devices on {', '.join(LATCH_NODES)}")
    return found


def latch_offset(session: Session, devices: list[tuple[str, str, float, float]]) -> dict[str, float]:
    """The latch's own offset and its sigma from each device's sensitivity."""
    stop = LATCH_STROBE_S + EDGE_S + LATCH_SETTLE_S

    def decide(difference):
        values = session.values(f"alter vdiff dc = {difference:.12g}", f"tran 10p {stop:g}",
                                f"meas tran latch_op find v(xlatch.op) at={stop:g}",
                                f"meas tran latch_on find v(xlatch.on) at={stop:g}")
        return value_of(values, "latch_on") > value_of(values, "latch_op")

    # Find where this draw decides, then how far each device moves that point
    own, rising = bisect(decide, -LATCH_RANGE_V, LATCH_RANGE_V, LATCH_RESOLUTION_V)
    progress(f"latch alone decides at READ - VMIDL = {own * 1e3:+.3f} mV; READ is held by a source and "
             "VMIDL through its precharge switch, so this includes the strobe's kick on VMIDL")
    if not rising:
        progress("the latch reads 0 where READ is above VMIDL, so its inputs are swapped")
    coefficients = session.values("op", "print v(sigma_n) v(sigma_p)")
    kit = {"nfet": value_of(coefficients, "v(sigma_n)"), "pfet": value_of(coefficients, "v(sigma_p)")}
    paths = [path for path, *_ in devices]
    drawn = session.values("print " + " ".join(f"@{path}[delvto]" for path in paths))
    sensitivities, sigmas = {}, {}
    for path, model, length, width in devices:
        base = value_of(drawn, f"@{path}[delvto]")
        session.run(f"alter @{path}[delvto] = {base + LATCH_SHIFT_V:.12g}")
        span = 2 * LATCH_SHIFT_V
        shifted, _ = bisect(decide, own - span, own + span, LATCH_RESOLUTION_V)
        session.run(f"alter @{path}[delvto] = {base:.12g}")
        sensitivities[path] = (shifted - own) / LATCH_SHIFT_V
        sigmas[path] = kit_vth_sigma(model, length, width, kit)
        progress(f"latch {path.split('.')[2]}: {sensitivities[path]:+.3f} V/V, sigma {sigmas[path] * 1e3:.2f} mV")
    return {"own": own, "sigma": offset_sigma(sensitivities, sigmas), "rising": rising}


# Runs

def awake_rails(header: str, netlist: str, folder: Path) -> tuple[dict[str, float], float]:
    session = Session(rails_deck(header, netlist), folder, "rails")
    try:
        values = session.values("op", "print " + " ".join(f"v({name})" for name in RAILS))
    finally:
        cpu = session.close()
    return {name: value_of(values, f"v({name})") for name in RAILS}, cpu


def column_state(session: Session, column: Column) -> dict[str, np.ndarray | float]:
    """Every cell's stage outputs and VVDD in the awake operating point, rows off."""
    nodes = {name: [f"v({column.cell(row, name)})" for row in range(ROWS)] for name in ("vm1", "v2", "v3")}
    values = session.values("op", "print " + " ".join(sum(nodes.values(), [])), f"print v({column.vvdd})")
    state = {name: np.array([value_of(values, node) for node in names]) for name, names in nodes.items()}
    state["vvdd"] = value_of(values, f"v({column.vvdd})")
    return state


def column_margins(state: dict, vmid: float, gain: float) -> np.ndarray:
    """The macro's margin rule applied to one column, volts [row].

    The rule takes the macro's 16 columns, so the one column fills every
    column and the first is kept.
    """
    def spread(values):
        return np.repeat(np.asarray(values, dtype=float)[:, np.newaxis], measure.COLUMNS, axis=1)

    margins = measure.cell_margins(spread(state["vm1"]), spread(state["v2"]), spread(state["v3"]), vmid,
                                   np.full(measure.COLUMNS, state["vvdd"]), gain)
    return margins[:, 0]


def transient(session: Session, saves: list[str], stop: float, name: str) -> dict[str, np.ndarray]:
    # Take 5 ns as the largest step, and the edges from the sources' breakpoints
    wave_file = f"{name}.txt"
    session.run("save " + " ".join(saves), f"tran 5n {stop:.12g}", "set wr_singlescale", "set wr_vecnames",
                "option numdgt=9", f"wrdata {wave_file} " + " ".join(saves))

    # Drop the save list, which would otherwise hide every other node from the next operating point
    session.run("delete all")
    try:
        return waveforms.read_wrdata(session.folder / wave_file)
    except waveforms.WaveformError as error:
        raise BenchError(str(error)) from None


def wave(waves: dict[str, np.ndarray], name: str) -> np.ndarray:
    try:
        return waves[name.lower()]
    except KeyError:
        raise BenchError(f"the transient saved no {name}") from None


def read_waves(waves: dict[str, np.ndarray], column: Column) -> tuple[np.ndarray, ...]:
    return (wave(waves, "time"), wave(waves, f"v({column.read})"), wave(waves, f"v({column.vmidl})"),
            wave(waves, "v(bit)"), wave(waves, "v(pre)"), wave(waves, "v(strobe)"))


def save_misread(folder: Path, waves: dict[str, np.ndarray], column: Column, row: int, start: float,
                 stop: float) -> Path:
    """READ, VMIDL, V2 and V3 of a misread cell from its row's PRE rise to just after its strobe."""
    names = ["time", f"v({column.read})", f"v({column.vmidl})", f"v({column.cell(row, 'v2')})",
             f"v({column.cell(row, 'v3')})"]
    time_axis = wave(waves, "time")
    inside = (time_axis >= start) & (time_axis <= stop)
    path = folder / f"misread_row{row}.txt"
    np.savetxt(path, np.column_stack([wave(waves, name)[inside] for name in names]), header=" ".join(names),
               comments="")
    return path


def read_column(header: str, netlist: str, folder: Path, column: Column, rails: dict[str, float],
                parameters: dict[str, int], vdd: float) -> dict:
    """The awake operating point and the read of an empty cycle and the 16 rows."""
    cycles = [None, *range(ROWS)]
    saves = ["v(pre)", "v(strobe)", "v(bit)", f"v({column.read})", f"v({column.vmidl})"]
    saves += [f"v({column.cell(row, node)})" for row in range(ROWS) for node in ("v2", "v3")]
    session = Session(column_deck(header, netlist, rails, schedule(parameters, cycles)), folder, "column")
    try:
        state = column_state(session, column)
        waves = transient(session, saves, schedule_stop(parameters, cycles), "read")
    finally:
        cpu = session.close()
    time_axis, read, vmidl, bit, pre, strobe = read_waves(waves, column)
    edges = line_edges(time_axis, pre, strobe, vdd, len(cycles))
    return {"state": state, "waves": waves, "edges": edges, "cpu": cpu,
            "kicks": cycle_kicks(time_axis, read, vmidl, edges, 0),
            "reads": row_reads(time_axis, read, vmidl, bit, edges, vdd)}


def forced_runs(header: str, netlist: str, folder: Path, column: Column, netlist_text: str,
                rails: dict[str, float], parameters: dict[str, int], vdd: float, noise: float) -> dict:
    """Runs A and B of the forced cell, each solved on its operating point and then read."""
    targets = {"A": (FORCED_SIGMAS * noise, 0.0), "B": (FORCED_STAGE1_B_V, FORCED_STAGE3_B_V)}
    cycles = [FORCED_ROW]
    saves = ["v(pre)", "v(strobe)", "v(bit)", f"v({column.read})", f"v({column.vmidl})",
             f"v({column.cell(FORCED_ROW, 'v2')})", f"v({column.cell(FORCED_ROW, 'v3')})"]
    session = Session(column_deck(header, netlist, rails, schedule(parameters, cycles)), folder, "forced")
    runs = {}
    try:
        cell = ForcedCell(session, cell_devices(netlist_text, column, FORCED_ROW), column, FORCED_ROW)
        trip = stage2_trip(cell)
        progress(f"cell {FORCED_ROW}: stage-2 trip point {trip[1] * 1e3:.3f} mV, reached with stage 1 "
                 f"shifted by {trip[0] * 1e3:+.3f} mV")
        for name, (stage1, stage3) in targets.items():
            forced = force_offsets(cell, stage1, stage3, trip)
            cell.apply(forced.shift1_v, forced.shift3_v)
            waves = transient(session, saves, schedule_stop(parameters, cycles), f"forced_{name}")
            time_axis, read, vmidl, bit, pre, strobe = read_waves(waves, column)
            edges = line_edges(time_axis, pre, strobe, vdd, len(cycles))
            runs[name] = {"forced": forced, "read": row_reads(time_axis, read, vmidl, bit, edges, vdd)[0],
                          "expected": int(forced.state.v3 > rails["vmid"])}
    finally:
        cpu = session.close()
    return {"runs": runs, "cpu": cpu}


def run(header: str, netlist: str, folder: Path, vdd: float) -> list[tuple[str, float]]:
    netlist_text = Path(netlist).read_text()
    column = Column.from_netlist(netlist_text)
    parameters = timing.sequencer_defaults()
    progress("timing " + ", ".join(f"{name} {parameters[name]}" for name in timing.PARAMETERS))
    figures = []

    # Take the awake rails from the schematic reference and bias tree
    rails, rails_cpu = awake_rails(header, netlist, folder)
    progress("awake rails (schematic) " + ", ".join(f"{name.upper()} {value:.4f} V" for name, value in rails.items()))

    # Read the column, then judge each cell against its operating point
    column_read = read_column(header, netlist, folder, column, rails, parameters, vdd)
    state = column_read["state"]
    cell = macro_bench.cell_bench(header, netlist, folder, netlist_text, state["vvdd"], rails["vnw"], rails["vpw"])
    margins = column_margins(state, rails["vmid"], cell["gain"])
    marginal = measure.marginal_cells(np.repeat(margins[:, np.newaxis], measure.COLUMNS, axis=1),
                                      cell["noise"])[:, 0]
    expected = expected_bits(state["v3"], rails["vmid"])
    empty, reads = column_read["reads"][0], column_read["reads"][1:]
    wrong = misreads(reads, expected, marginal)
    sides = side_margin_mv([read.strobe_mv for read in reads], expected)

    progress(f"VVDD {state['vvdd']:.4f} V (extracted column, awake operating point)")
    progress("row  VM1 mV  V2 mV  V3 mV  margin mV  release mV  strobe mV  bit  expected  note")
    for row, read in enumerate(reads):
        note = "marginal" if marginal[row] else ("MISREAD" if wrong[row] else "")
        progress(f"{row:3d}  {state['vm1'][row] * 1e3:6.1f}  {state['v2'][row] * 1e3:5.1f}  "
                 f"{state['v3'][row] * 1e3:5.1f}  {margins[row] * 1e3:9.3f}  {read.release_mv:10.3f}  "
                 f"{read.strobe_mv:9.3f}  {read.bit:3d}  {expected[row]:8d}  {note}")
    progress(f"empty cycle: release {empty.release_mv:.3f} mV, strobe {empty.strobe_mv:.3f} mV, bit {empty.bit}")
    edges = column_read["edges"]
    for row in np.nonzero(wrong)[0]:
        path = save_misread(folder, column_read["waves"], column, int(row), float(edges["pre_rise"][row + 1]),
                            float(edges["strobe_fall"][row + 1]) + 50e-9)
        progress(f"row {row} misread; READ, VMIDL, V2 and V3 around its strobe are in {path.name}")

    # Kicks of the empty cycle
    for name, kick in column_read["kicks"].items():
        figures.append((f"kick_{name}_mv", kick))
    worst_edge, worst = worst_kick(column_read["kicks"])
    figures.append(("kick_mv", worst))
    progress(f"the largest kick of the empty cycle is at its {worst_edge.replace('_', ' ')}")

    # Read figures
    figures += [("read_misreads", float(np.count_nonzero(wrong))),
                ("read_margin_mv", smallest_margin_mv(sides, marginal)),
                ("release_max_mv", release_worst_mv(reads)),
                ("marginal_cells", float(np.count_nonzero(marginal))),
                ("cell_gain", cell["gain"]), ("cell_noise_mv", cell["noise"] * 1e3)]
    progress("cell_gain and cell_noise_mv come from the one-cell .noise deck, which draws its own mismatch, "
             "so the noise is an estimate of the corner")

    # Latch offset on the schematic latch alone
    session = Session(latch_deck(header, LATCH, rails["vmid"]), folder, "latch")
    try:
        latch = latch_offset(session, latch_devices(LATCH.read_text()))
    finally:
        latch_cpu = session.close()
    figures.append(("latch_offset_mv", latch["sigma"] * 1e3))
    progress("latch_offset_mv is one sigma of the schematic latch's offset, from each device's sensitivity "
             "and the kit's threshold mismatch")

    # Forced cell
    forced = forced_runs(header, netlist, folder, column, netlist_text, rails, parameters, vdd, cell["noise"])
    for name, result in forced["runs"].items():
        target, read = result["forced"], result["read"]
        margin = float(side_margin_mv([read.strobe_mv], [result["expected"]])[0])
        progress(f"forced run {name}: stage 1 {target.stage1_v * 1e3:+.3f} mV, stage 3 {target.stage3_v * 1e3:+.3f} mV "
                 f"(shifts {target.shift1_v * 1e3:+.3f} and {target.shift3_v * 1e3:+.3f} mV), V2 "
                 f"{target.state.v2 * 1e3:.1f} mV, V3 {target.state.v3 * 1e3:.1f} mV; "
                 f"release {read.release_mv:.3f} mV, "
                 f"strobe {read.strobe_mv:.3f} mV, bit {read.bit}, expected {result['expected']}")
        figures += [("forced_margin_mv", margin), ("forced_margin_ratio", margin / (latch["sigma"] * 1e3))]

    cpu = rails_cpu + column_read["cpu"] + cell["cpu"] + latch_cpu + forced["cpu"]
    progress(f"CPU: rails {rails_cpu:.1f} s, read {column_read['cpu']:.1f} s, cell {cell['cpu']:.1f} s, "
             f"latch {latch_cpu:.1f} s, forced cell {forced['cpu']:.1f} s")
    figures.append(("read_cpu_s", cpu))
    return figures


def main() -> int:
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ["SIGNOFF_SEED"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"read: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    if not seed:
        print("read: no mismatch seed; the read bench reads one fixed-seed die", file=sys.stderr)
        return 2
    progress(f"corner {corner}, seed {seed}, vdd {vdd} V")
    started = time.time()
    try:
        figures = run(header, netlist, folder, vdd)
    except (BenchError, macro_bench.BenchError, measure.MeasureError, waveforms.WaveformError,
            OSError, ValueError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"read: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    progress(f"wall time {time.time() - started:.0f} s")
    return 0
