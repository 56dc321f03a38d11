"""Settling bench"""

from __future__ import annotations

import math
import os
import re
import sys
import time
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from akaveil import macro_bench, measure, read_bench, timing, waveforms
from akaveil.read_bench import BenchError, Column, Session, value_of

# Two forced cells of the column, as the read bench forces its cell, each with
# its offsets of either sign, because the wake favours one side
SIGMAS_A = read_bench.FORCED_SIGMAS
STAGE1_B_V = read_bench.FORCED_STAGE1_B_V
STAGE3_B_V = read_bench.FORCED_STAGE3_B_V
FORCED = {"A+": (3, SIGMAS_A, None, 0.0), "A-": (6, -SIGMAS_A, None, 0.0),
          "B+": (9, None, STAGE1_B_V, STAGE3_B_V), "B-": (12, None, -STAGE1_B_V, -STAGE3_B_V)}

# A cell is settled once V3 lies this far past stage 3's trip point on its
# operating point's side, and stays there
SETTLED_V = 30e-3

# EN rises at 200 ns through the driver's resistance. The run goes on to three
# times the first strobe, so that a cell that settles late is still timed.
EN_AT_S = 200e-9
EN_OHMS = 1000
STOP_STROBES = 3.0

# The other 15 columns are each a schematic follower with the column's decap,
# because a rising VVDD kicks VBIAS through the follower's gate. Their cells and
# latches load VNW and VMID by the small-signal capacitance that the column has
# beyond its follower, measured at 1 MHz, the wake's time scale.
OTHER_COLUMNS = 15
LOAD_FREQUENCY_HZ = 1e6
FOLLOWER = read_bench.ROOT / "spice" / "akaveil_follower.spice"
DECAP = "sky130_fd_pr__cap_mim_m3_1 w=6 l=21 m=2"


def progress(message: str) -> None:
    print(f"settling: {message}", flush=True)


# Decks

def ports_of(netlist_text: str, cell: str) -> list[str]:
    ports, _ = macro_bench.subcircuit(netlist_text, cell)
    return [port.lower() for port in ports]


def shared_rails(netlist_text: str) -> list[str]:
    """Rails that the bias tree drives into every column."""
    column = set(ports_of(netlist_text, "akaveil_column"))
    bias = ports_of(netlist_text, "akaveil_bias")
    return [port for port in bias if port in column and port not in ("vdda", "vss")]


def instance(name: str, ports: Sequence[str], cell: str, nodes: dict[str, str]) -> str:
    return " ".join([name, *(nodes.get(port, port) for port in ports), cell])


def column_lines(netlist_text: str) -> list[str]:
    """The column, its drivers and the loads of its lines, with PRE high and the rows off as in the wake wait."""
    rows = " ".join(f"row{r}" for r in range(read_bench.ROWS))
    inputs = " ".join(f"row_in{r}" for r in range(read_bench.ROWS))
    lines = [instance("xcolumn", ports_of(netlist_text, "akaveil_column"), "akaveil_column", {"vss": "0"}),
             f"xdrivers vddd 0 en {inputs} pre_in strobe_in en_b {rows} pre strobe akaveil_drivers",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vpre_in pre_in 0 {vdd}", "vstrobe_in strobe_in 0 0"]
    lines += [f"vrow_in{r} row_in{r} 0 0" for r in range(read_bench.ROWS)]
    lines += [f"xwire_{name} {name} 0 {read_bench.LINE_WIRE}"
              for name in ["pre", "strobe", *(f"row{r}" for r in range(read_bench.ROWS))]]
    lines.append(f"xload bit 0 {read_bench.BIT_LOAD}")
    return lines


def follower_include(netlist_text: str) -> list[str]:
    """The follower's schematic, unless the netlist holds it already."""
    if re.search(r"(?im)^\.subckt\s+akaveil_follower\s", netlist_text):
        return []
    return [f'.include "{FOLLOWER}"']


def other_columns(count: int) -> list[str]:
    lines = []
    for index in range(count):
        lines += [f"xother{index} vdda 0 en_b vbias vbleed vvdd_other{index} akaveil_follower",
                  f"xdecap_other{index} vvdd_other{index} 0 {DECAP}"]
    return lines


def load_deck(header: str, netlist: str, netlist_text: str, rails: dict[str, float], light: bool) -> str:
    """The column, or one follower column alone, on ideal rails at their awake values, each source ready for AC."""
    lines = ["* akaveil settling bench rail loads", f'.include "{header}"', f'.include "{netlist}"']
    if light:
        lines += follower_include(netlist_text) + other_columns(1)
        lines += ["vdda vdda 0 {vdd}", "ven_b en_b 0 0"]
    else:
        lines += column_lines(netlist_text) + ["ven en 0 {vdd}"]
    lines += [f"vrail_{name} {name} 0 dc {value:.9g} ac 0" for name, value in rails.items()]
    return "\n".join(lines + [".end"]) + "\n"


def wake_deck(header: str, netlist: str, netlist_text: str, loads: dict[str, float]) -> str:
    """The column, reference and bias tree woken by EN, with the other columns' loads on the rails.

    EN is high in the operating point, which is the awake state that the
    cells are forced in, and the transient starts from EN low.
    """
    lines = ["* akaveil settling bench wake", f'.include "{header}"', f'.include "{netlist}"']
    lines += follower_include(netlist_text)
    lines += column_lines(netlist_text) + other_columns(OTHER_COLUMNS)
    lines += ["xreference vdda 0 en vbp loop loop akaveil_reference",
              instance("xbias", ports_of(netlist_text, "akaveil_bias"), "akaveil_bias", {"vss": "0"})]
    lines += [f"ven en_drive 0 dc {{vdd}} pwl(0 0 {EN_AT_S:.12g} 0 {EN_AT_S + read_bench.EDGE_S:.12g} {{vdd}})",
              f"ren en_drive en {EN_OHMS}"]
    lines += [f"cother_{name} {name} 0 {value:.6g}" for name, value in loads.items()]
    return "\n".join(lines + [".end"]) + "\n"


# Runs

def awake_rails(header: str, netlist: str, netlist_text: str, folder: Path) -> tuple[dict[str, float], float]:
    """The read bench's awake rails, refused if the column takes a rail that they lack."""
    rails, cpu = read_bench.awake_rails(header, netlist, folder)
    missing = [name for name in shared_rails(netlist_text) if name not in rails]
    if missing:
        raise BenchError(f"the column takes {', '.join(missing)} from the bias tree, and the awake rails lack it")
    return rails, cpu


def rail_capacitance(session: Session, rails: dict[str, float]) -> dict[str, float]:
    found = {}
    for name in rails:
        # Print the current alone and scale it here, because ngspice scrolls a
        # long command line when it has no terminal, and the echo then reads as
        # a printed value
        values = session.values(f"alter @vrail_{name}[acmag] = 1",
                                f"ac lin 1 {LOAD_FREQUENCY_HZ:g} {LOAD_FREQUENCY_HZ:g}",
                                f"print imag(i(vrail_{name}))", f"alter @vrail_{name}[acmag] = 0", "destroy all")
        found[name] = abs(value_of(values, f"imag(i(vrail_{name}))")) / (2 * math.pi * LOAD_FREQUENCY_HZ)
    return found


def rail_loads(header: str, netlist: str, netlist_text: str, folder: Path,
               rails: dict[str, float]) -> tuple[dict[str, float], float]:
    """The other columns' capacitance on each shared rail beyond their followers, farads."""
    cpu = 0.0
    found = {}
    for light in (False, True):
        session = Session(load_deck(header, netlist, netlist_text, rails, light), folder,
                          "loads_follower" if light else "loads_column")
        try:
            found[light] = rail_capacitance(session, rails)
        finally:
            cpu += session.close()
    loads = {name: OTHER_COLUMNS * max(0.0, found[False][name] - found[True][name]) for name in rails}
    return loads, cpu


@dataclass
class Settled:
    """When one forced cell's V3 settles on its operating point's side, and its stages at the strobe."""

    settle_s: float
    settled: bool
    v2_strobe: float
    v3_strobe: float


def settle_time(time_axis, v3, trip3: float, side: int, start: float) -> tuple[float, bool]:
    """Time after start from which V3 stays SETTLED_V past trip3 on the side given (+1 above, -1 below).

    A cell that is not there at the last sample is not settled, and the time
    given is then the whole run after start.
    """
    time_axis, v3 = read_bench.checked(time_axis, v3)
    if side not in (1, -1) or not math.isfinite(trip3):
        raise BenchError(f"a settling time needs a side of +1 or -1 and a finite trip point, not {side} and {trip3}")
    after = time_axis >= start
    if not np.any(after):
        raise BenchError("the run ends before EN rises")
    past = side * (v3[after] - trip3) >= SETTLED_V
    times = time_axis[after]
    if not past[-1]:
        return float(times[-1] - start), False
    outside = np.nonzero(~past)[0]
    if len(outside) == 0:
        return 0.0, True
    return float(times[outside[-1] + 1] - start), True


def at_time(time_axis, wave, at: float) -> float:
    time_axis, wave = read_bench.checked(time_axis, wave)
    if not time_axis[0] <= at <= time_axis[-1]:
        raise BenchError(f"the run does not hold {at * 1e6:.3f} us")
    return float(np.interp(at, time_axis, wave))


def first_strobe_s(parameters: dict[str, int]) -> float:
    """EN to the first STROBE rise: one start cycle, the wake wait, precharge and evaluation."""
    cycles = 1 + parameters["WAKE_CYCLES"] + parameters["PRE_CYCLES"] + parameters["EVAL_CYCLES"]
    return cycles * read_bench.CLOCK_S


def force_cells(session: Session, netlist_text: str, column: Column, noise: float) -> dict[str, dict]:
    forced = {}
    cells = {}
    for name, (row, sigmas, stage1, stage3) in FORCED.items():
        cell = read_bench.ForcedCell(session, read_bench.cell_devices(netlist_text, column, row), column, row)
        stage1 = sigmas * noise if sigmas is not None else stage1
        result = read_bench.force_offsets(cell, stage1, stage3)
        cell.apply(result.shift1_v, result.shift3_v)
        cells[name] = cell
        forced[name] = {"row": row, "forced": result}

    # Forcing a cell moves VVDD by some uV, so take every cell's state again with all shifts in place
    nodes = {name: [f"v({column.cell(entry['row'], node)})" for node in ("vm1", "v2", "v3")]
             for name, entry in forced.items()}
    values = session.values("op", "print " + " ".join(sum(nodes.values(), [])))
    for name, entry in forced.items():
        entry["state"] = read_bench.CellState(*(value_of(values, node) for node in nodes[name]))
        entry["trip3"] = entry["forced"].trip2_v + entry["forced"].stage3_v
        entry["side"] = 1 if entry["state"].v3 > entry["trip3"] else -1
    return forced


def run(header: str, netlist: str, folder: Path, vdd: float) -> list[tuple[str, float]]:
    netlist_text = Path(netlist).read_text()
    column = Column.from_netlist(netlist_text)
    parameters = timing.sequencer_defaults()
    strobe = first_strobe_s(parameters)
    progress(f"first strobe {strobe * 1e6:.2f} us after EN (" +
             ", ".join(f"{name} {parameters[name]}" for name in timing.PARAMETERS) + ")")

    rails, rails_cpu = awake_rails(header, netlist, netlist_text, folder)
    progress("awake rails (schematic) " + ", ".join(f"{name.upper()} {value:.4f} V" for name, value in rails.items()))
    loads, loads_cpu = rail_loads(header, netlist, netlist_text, folder, rails)
    progress("load of the other 15 columns beyond their followers " + ", ".join(f"{name.upper()} {value * 1e12:.3f} pF"
                                                          for name, value in loads.items()))

    # Stage-1 noise of the corner, from the macro bench's one-cell deck
    session = Session(wake_deck(header, netlist, netlist_text, loads), folder, "wake")
    try:
        awake = session.values("op", f"print v({column.vvdd})")
        cell = macro_bench.cell_bench(header, netlist, folder, netlist_text, value_of(awake, f"v({column.vvdd})"),
                                      rails["vnw"], rails["vpw"])
        progress(f"stage-1 noise {cell['noise'] * 1e3:.3f} mV (one-cell deck, its own mismatch draw)")
        forced = force_cells(session, netlist_text, column, cell["noise"])

        saves = ["v(en)", f"v({column.vvdd})", *(f"v({name})" for name in rails)]
        saves += [f"v({column.cell(entry['row'], node)})" for entry in forced.values() for node in ("vm1", "v2", "v3")]
        stop = EN_AT_S + STOP_STROBES * strobe
        waves = read_bench.transient(session, saves, stop, "wake")
    finally:
        wake_cpu = session.close()

    time_axis = read_bench.wave(waves, "time")
    strobe_at = EN_AT_S + strobe
    figures = []
    worst = 0.0
    for name, entry in forced.items():
        row, target, state = entry["row"], entry["forced"], entry["state"]
        v2 = read_bench.wave(waves, f"v({column.cell(row, 'v2')})")
        v3 = read_bench.wave(waves, f"v({column.cell(row, 'v3')})")
        settle, settled = settle_time(time_axis, v3, entry["trip3"], entry["side"], EN_AT_S)
        result = Settled(settle, settled, at_time(time_axis, v2, strobe_at), at_time(time_axis, v3, strobe_at))
        progress(f"cell {name} (row {row}): stage 1 {target.stage1_v * 1e3:+.3f} mV, stage 3 "
                 f"{target.stage3_v * 1e3:+.3f} mV; operating point V2 {state.v2 * 1e3:.1f} mV, "
                 f"V3 {state.v3 * 1e3:.1f} mV, stage-3 trip point {entry['trip3'] * 1e3:.1f} mV")
        progress(f"cell {name}: at the first strobe V2 {result.v2_strobe * 1e3:.1f} mV and V3 "
                 f"{result.v3_strobe * 1e3:.1f} mV; V3 is {SETTLED_V * 1e3:.0f} mV past the trip point "
                 + (f"from {settle * 1e6:.3f} us after EN" if settled else
                    f"nowhere in the run ({settle * 1e6:.2f} us after EN)"))
        label = name.lower().replace("+", "_plus").replace("-", "_minus")
        figures += [(f"settle_{label}_us", settle * 1e6),
                    (f"v2_strobe_{label}_mv", result.v2_strobe * 1e3),
                    (f"v3_strobe_{label}_mv", result.v3_strobe * 1e3)]
        worst = max(worst, settle)

    for name in rails:
        wave = read_bench.wave(waves, f"v({name})")
        progress(f"{name.upper()} at the first strobe {at_time(time_axis, wave, strobe_at):.4f} V")
    figures += [("first_strobe_us", strobe * 1e6), ("v3_slack_us", (strobe - worst) * 1e6)]
    cpu = rails_cpu + loads_cpu + cell["cpu"] + wake_cpu
    progress(f"CPU: rails {rails_cpu:.1f} s, loads {loads_cpu:.1f} s, cell {cell['cpu']:.1f} s, wake {wake_cpu:.1f} s")
    figures.append(("settling_cpu_s", cpu))
    return figures


def main() -> int:
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"settling: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    progress(f"corner {corner}, seed {seed or 'none'}, vdd {vdd} V")
    started = time.time()
    try:
        figures = run(header, netlist, folder, vdd)
    except (BenchError, macro_bench.BenchError, measure.MeasureError, waveforms.WaveformError,
            OSError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"settling: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    progress(f"wall time {time.time() - started:.0f} s")
    return 0
