"""Macro bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from akaveil import cosim, enrolment, measure, model, timing, waveforms

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16
ENROLMENT = ROOT / "benches" / "enrolled_keys.json"
ENROL_FOLDER = ROOT / "build" / "enrol"
GENERATED_BY = "make enroll (benches/macro.py --enroll), from the macro bench at tt"

# Run to 2.1 us past EN falling, for the idle-current window
IDLE_TAIL_US = 2.1

LEVELS_ABOVE = ["spice/akaveil_macro.spice"]
BIAS_NODES = {"vbp": "xmacro.vbp", "vbias": "xmacro.vbias", "vmid": "xmacro.vmid", "vnw": "xmacro.vnw",
              "vpw": "xmacro.vpw"}
FINGERPRINT_CELLS = [(0, 0), (7, 7), (15, 15)]

# One-cell bench
# The noise at V2 is integrated from 1 Hz to 10 GHz, far past the V2 pole (about
# 45 kHz in a hand run at tt without mismatch), and the bench refuses a run whose
# top decade still carries 1% of the noise power.
CELL_PORTS = {"VVDD": "vvdd", "VSS": "0", "VNW": "vnw", "VPW": "vpw", "ROW": "0", "READ": "read"}
NOISE_BAND_HZ = (1.0, 1e10)
BAND_TAIL_FRACTION = 0.01
GAIN_FLATNESS = 0.01
AC_SUFFIX = "ac.txt"
NOISE_SUFFIX = "noise.txt"

# The transient is compared with the operating point on VM1 of the three
# fingerprint cells and on all 16 VVDD, 10 ns before the capture edge of row 15.
# At that point the transient sat up to 3.8 mV from the operating point, while
# these nodes spread by 13 to 17 mV between dies, so 19 nodes within 5 mV still
# tell dies apart. VNW is held to the same 5 mV, because a well that still moves
# shifts every cell the same way. Two operating points of one die agree
# exactly, so the enrolled fingerprint keeps 0.1 mV.
TRANSIENT_TOLERANCE_MV = 5.0
ENROLLED_TOLERANCE_MV = 0.1

# Model's operating points, a step toward the middle of each range
SUPPLY_STEP_V = 0.1
SUPPLY_MIDDLE_V = 1.8
TEMP_STEP_C = 10.0
TEMP_MIDDLE_C = 35.0
MODEL_FILE = "model_parameters.json"


class BenchError(Exception):
    """A run whose figures cannot be trusted."""


@dataclass(frozen=True)
class Naming:
    """Names of the nodes inside the macro's columns.

    The drawn column is extracted flat, so the node n of its instance x is
    x_n there and x.n in the schematic column.
    """

    flat: bool

    def inside(self, column, instance, node):
        separator = "_" if self.flat else "."
        return f"xmacro.xcol{column}.{instance}{separator}{node}"

    def cell(self, row, column, node):
        return self.inside(column, f"xcell{row}", node)

    def vmidl(self, column):
        return self.inside(column, "xlatch", "vmidl")


def column_naming(netlist_text):
    """Naming of the column in this netlist, drawn and flat or schematic."""
    _, lines = subcircuit(netlist_text, "akaveil_column")
    return Naming(flat=not any(line.split()[-1].lower() == "akaveil_cell" for line in lines))


def vvdd_node(column):
    return f"xmacro.xcol{column}.vvdd"


def read_node(column):
    return f"xmacro.xcol{column}.read"


def macro_instance():
    rows = " ".join(f"ROW{r}" for r in range(ROWS))
    bits = " ".join(f"BIT{c}" for c in range(COLUMNS))
    return f"xmacro vdda vddd 0 EN {rows} PRE STROBE {bits} akaveil_macro"


def subcircuit(netlist_text, cell):
    """Ports and element lines of a subcircuit, continuation lines joined and comments dropped."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not body:
        raise BenchError(f"subcircuit {cell} is not in the netlist")
    lines = [line.strip() for line in re.sub(r"\n\s*\+", " ", body[0]).split("\n")]
    lines = [line for line in lines if line and not line.startswith("*")]
    ports = lines[0].split()[2:]
    return ports, lines[1:-1]


def supply_devices(netlist_text, cell):
    """Devices of a subcircuit with a channel terminal on VDDA, as (instance, model).

    ngspice gives a MOSFET's id positive in normal conduction for either type and
    whichever terminal is named the drain, so the currents of these devices add
    as they are (a drawn header named drain-first on VDDA reads as positive as
    the schematic's).
    """
    _, lines = subcircuit(netlist_text, cell)
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[5:] if "fet" in word and "sky130_fd_pr__" in word), "")
        if not model:
            continue
        drain, source = words[1].upper(), words[3].upper()
        if "VDDA" not in (drain, source):
            continue
        found.append((words[0].lower(), model.lower()))
    if not found:
        raise BenchError(f"no device of {cell} draws from VDDA")
    return found


def follower_devices(netlist_text, naming):
    """The column's header and bleed as (path below the column, instance, model).

    The drawn column is flat with renumbered devices, so they are found by their
    connections: the header is the PMOS with gate EN_B and a terminal on VDDA,
    the bleed the NMOS with gate VBLEED and a terminal on VVDD. Both conduct
    normally, so their id is positive however the extraction names their
    terminals.
    """
    if naming.flat:
        cell, path, nodes = "akaveil_column", "", {"vvdd": "VVDD"}
    else:
        cell, path, nodes = "akaveil_follower", ".xfollower", {}
    _, lines = subcircuit(netlist_text, cell)
    headers, bleeds = [], []
    for line in lines:
        words = line.split()
        model = next((word.lower() for word in words if "sky130_fd_pr__" in word and "fet" in word), "")
        if not words[0].lower().startswith("x") or not model or len(words) < 5:
            continue
        drain, gate, source = (nodes.get(word.lower(), word.upper()) for word in words[1:4])
        if "pfet" in model and gate == "EN_B" and "VDDA" in (drain, source):
            headers.append((path, words[0].lower(), model))
        if "nfet" in model and gate == "VBLEED" and "VVDD" in (drain, source):
            bleeds.append((path, words[0].lower(), model))
    if len(headers) != 1 or len(bleeds) != 1:
        raise BenchError(f"{cell} has {len(headers)} headers on EN_B and {len(bleeds)} bleeds on VBLEED, "
                         "the bench needs exactly one of each")
    return headers[0], bleeds[0]


def device_current(path, instance, model):
    return f"@m.{path}.{instance}.m{model}[id]"


def deck_head(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in LEVELS_ABOVE]

    # Place the macro first, so that its mismatch draw is the die's
    lines += [macro_instance()]
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}"]
    return lines


def stop_us(parameters):
    """End of the transient, from the sequencer's wait and row length."""
    cycles = 1 + parameters["WAKE_CYCLES"] + ROWS * timing.row_cycles(parameters) + 1
    return (timing.START_NS + cycles * timing.CLOCK_NS) / 1e3 + IDLE_TAIL_US


def transient_deck(header, netlist, vvp, saves, wave_file, stop):
    lines = ["* akaveil macro transient"] + deck_head(header, netlist)
    lines.append(cosim.cards(vvp, start_ns=timing.START_NS, clock_period_ns=timing.CLOCK_NS))
    for column in range(COLUMNS):
        lines.append(f"cload{column} BIT{column} 0 5f")
    lines += [".options klu", f".tran 5n {stop:.6g}u", ".control", "set num_threads=1",
              "save " + " ".join(saves), "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {wave_file} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_steps(vdd, temp):
    """Supply and temperature steps of the model's operating points, toward the middle of the range."""
    supply = SUPPLY_STEP_V if vdd <= SUPPLY_MIDDLE_V else -SUPPLY_STEP_V
    heat = TEMP_STEP_C if temp <= TEMP_MIDDLE_C else -TEMP_STEP_C
    return supply, heat


def op_deck(header, netlist, probes, commands=()):
    lines = ["* akaveil macro awake operating point"] + deck_head(header, netlist)

    # Hold the macro awake with rows, PRE and STROBE low
    lines += ["ven EN 0 {vdd}", "vprecharge PRE 0 0", "vstrobe STROBE 0 0"]
    lines += [f"vrow{r} ROW{r} 0 0" for r in range(ROWS)]
    lines += [f"cload{c} BIT{c} 0 5f" for c in range(COLUMNS)]
    lines += [".options klu", ".control", "set num_threads=1", *commands, "op"]
    lines += [f"print v({node})" for node in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_commands(vdd, temp):
    """Control lines of the model's supply and temperature steps, for the macro and for one cell.

    The one-cell bench takes its rails from the stepped operating point, so
    only the temperature step needs a line of its own there.
    """
    supply_step, temp_step = model_steps(vdd, temp)
    supply = vdd + supply_step
    heat = [f"option temp={temp + temp_step:.6g}"]
    return {"supply": ([f"alter vdda dc={supply:.6g}", f"alter vddd dc={supply:.6g}"], []),
            "temp": (heat, heat)}


def open_cell(netlist_text):
    """akaveil_cell flattened onto the bench's nodes, with stage 2's gate moved from VM1 to G2."""
    ports, lines = subcircuit(netlist_text, "akaveil_cell")
    if sorted(port.upper() for port in ports) != sorted(CELL_PORTS):
        raise BenchError(f"akaveil_cell has ports {' '.join(ports)}, the cell bench needs {' '.join(CELL_PORTS)}")

    copied, opened = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            count = next((index for index, word in enumerate(words) if "sky130_fd_pr__" in word), None)
            if count is None:
                raise BenchError(f"akaveil_cell line names no kit device: {line}")
        elif kind in "rc":
            count = 3
        else:
            raise BenchError(f"the cell bench cannot copy this akaveil_cell line: {line}")
        terminals = [CELL_PORTS.get(word.upper(), word.lower()) for word in words[1:count]]

        # Open stage 2, the devices that take VM1 and drive V2
        if kind == "x" and len(terminals) == 4 and terminals[0] == "v2" and terminals[1] == "vm1":
            terminals[1] = "g2"
            opened.append(words[count].lower())
        copied.append(" ".join([words[0].lower(), *terminals, *words[count:]]))
    if not any("nfet" in model for model in opened) or not any("pfet" in model for model in opened):
        raise BenchError("akaveil_cell has no NMOS and PMOS pair from VM1 to V2 to open as stage 2")
    return copied


# The row switch is off in the cell bench, so READ only loads stage 3 there, and
# a read line of the schematic estimate stands in for the drawn one.
READ_LOAD = "xread read 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45"


def cell_deck(header, netlist, cell_lines, load_line, vvdd, vnw, vpw, name="cell", commands=()):
    low, high = NOISE_BAND_HZ
    lines = ["* akaveil one-cell gain and noise", f'.include "{header}"', f'.include "{netlist}"']
    lines += cell_lines + [load_line]

    # Hold stage 2 at its own trip point through the inductor and drive it from
    # VM1 through the capacitor, so that .ac gives the small-signal gain of
    # stage 2 at its trip point and .noise sees the noise of VM1 and of stage 2.
    # Driven from VM1 at DC, the copy's own mismatch would put stage 2 off its
    # trip point and read a lower gain.
    lines += ["vinject inj vm1 dc 0 ac 1", "ccouple inj g2 1", "lbias v2 g2 1e12"]
    lines += [f"vrail vvdd 0 {vvdd:.9g}", f"vwell vnw 0 {vnw:.9g}", f"vpwell vpw 0 {vpw:.9g}"]

    # Measure gain and noise without KLU, which breaks .noise
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              *commands, "op", "print v(vm1) v(v2) v(g2) v(v3)",
              f"ac dec 10 {low:g} {high:g}", "let cell_gain = mag(v(v2))", f"wrdata {name}_{AC_SUFFIX} cell_gain",
              f"noise v(v2) vinject dec 20 {low:g} {high:g}", "print onoise_total",
              "setplot noise1", f"wrdata {name}_{NOISE_SUFFIX} onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, scale, name):
    """Scale and one vector from a wrdata file of a frequency sweep."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read the sweep ({error})") from None
    if not rows or [word.lower() for word in rows[0]] != [scale, name]:
        raise BenchError(f"{path}: header must name {scale} and {name}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: the sweep holds a field that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the sweep needs two finite columns of 2 rows or more")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: {scale} does not rise")
    return data[:, 0], data[:, 1]


def cell_figures(frequency, gain, noise_frequency, noise_density, onoise_total):
    """Stage-2 gain and the noise at V2 referred to the stage-2 input, volts rms."""
    gain_low = float(gain[0])
    decade = frequency <= 10 * frequency[0]
    if not gain_low > 0 or np.max(np.abs(gain[decade] / gain_low - 1)) > GAIN_FLATNESS:
        raise BenchError(f"the stage-2 gain is not flat over the band's first decade (from {gain_low:.4g})")

    # Refuse a band whose top decade still carries noise
    power = np.concatenate(([0.0], np.cumsum(0.5 * (noise_density[1:] ** 2 + noise_density[:-1] ** 2)
                                              * np.diff(noise_frequency))))
    top = power[-1] - np.interp(noise_frequency[-1] / 10, noise_frequency, power)
    if not power[-1] > 0 or top > BAND_TAIL_FRACTION * power[-1]:
        raise BenchError("the noise band does not cover the bandwidth of V2")
    if not math.isfinite(onoise_total) or not onoise_total > 0:
        raise BenchError(f"onoise_total is not a positive number: {onoise_total!r}")
    return gain_low, onoise_total / gain_low


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"macro: running ngspice on {path.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    print(f"macro: {name} took {cpu:.1f} s of CPU", flush=True)
    return text, cpu


def compile_sequencer(folder, parameters):
    """Compile the sequencer in its d_cosim wrapper with the RTL's own parameter values.

    The wrapper carries defaults of its own, so the RTL's are passed to it.
    """
    vvp = folder / "sequencer.vvp"
    sources = [ROOT / "rtl" / "akaveil_sequencer.sv", ROOT / "benches" / "akaveil_sequencer_cosim.sv"]
    print("macro: compiling the sequencer with Icarus", flush=True)
    overrides = [f"-Pakaveil_sequencer_cosim.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(vvp), *map(str, sources)], check=True)
    return vvp


def op_probes(naming):
    probes = [naming.cell(r, c, node) for r in range(ROWS) for c in range(COLUMNS) for node in ("vm1", "v2", "v3")]
    return probes + [vvdd_node(c) for c in range(COLUMNS)] + list(BIAS_NODES.values())


def op_state(values, naming):
    """Cell stage voltages, rails and fingerprint of one printed operating point."""
    def value(node):
        try:
            return values[f"v({node})"]
        except KeyError:
            raise BenchError(f"the operating point printed no v({node})") from None

    def cells(node):
        return np.array([[value(naming.cell(r, c, node)) for c in range(COLUMNS)] for r in range(ROWS)])

    print_fingerprint = measure.fingerprint(*(value(naming.cell(r, c, "vm1")) for r, c in FINGERPRINT_CELLS),
                                            value(vvdd_node(0)), value(BIAS_NODES["vnw"]), value(BIAS_NODES["vpw"]))
    return {"vm1": cells("vm1"), "v2": cells("v2"), "stage3": cells("v3"), "vmid": value(BIAS_NODES["vmid"]),
            "vvdd": np.array([value(vvdd_node(c)) for c in range(COLUMNS)]), "vnw": value(BIAS_NODES["vnw"]),
            "vpw": value(BIAS_NODES["vpw"]), "fingerprint": print_fingerprint, "values": values}


def operating_point(header, netlist, folder, vdd, temp, naming):
    """The awake operating point at the corner, and at the model's supply and temperature steps.

    Each is a deck of its own, because a second op in one deck took ten times
    as long as the first, and its warnings broke into the first one's prints.
    """
    probes = op_probes(naming)
    text, cpu = run_ngspice(op_deck(header, netlist, probes), folder, "op")
    op = op_state(waveforms.read_op_values(text), naming)
    op["steps"] = {}
    for name, (commands, _) in step_commands(vdd, temp).items():
        text, step_cpu = run_ngspice(op_deck(header, netlist, probes, commands), folder, f"op_{name}")
        op["steps"][name] = op_state(waveforms.read_op_values(text), naming)
        cpu += step_cpu
    op["cpu"] = cpu
    return op


def model_point(state, cell):
    return {"v1": state["vm1"].tolist(), "v2": state["v2"].tolist(), "v3": state["stage3"].tolist(),
            "vvdd": state["vvdd"].tolist(), "vmid": state["vmid"], "gain": cell["gain"], "noise_v": cell["noise"]}


def model_parameters(corner, seed, vdd, temp, op, cell, step_cell, typical):
    """The model's parameter document, from this run's block simulations and the typical read."""
    supply_step, temp_step = model_steps(vdd, temp)
    return {"corner": corner, "seed": int(seed), "vdd": vdd, "temp": temp,
            "supply_step_v": supply_step, "temp_step_c": temp_step,
            "operating_point": model_point(op, cell),
            "supply_operating_point": model_point(op["steps"]["supply"], step_cell["supply"]),
            "temp_operating_point": model_point(op["steps"]["temp"], step_cell["temp"]), "typical": typical}


def cell_bench(header, netlist, folder, netlist_text, vvdd, vnw, vpw, name="cell", commands=()):
    deck = cell_deck(header, netlist, open_cell(netlist_text), READ_LOAD, vvdd, vnw, vpw, name, commands)
    text, cpu = run_ngspice(deck, folder, name)
    gain, noise = cell_results(text, folder / f"{name}_{AC_SUFFIX}", folder / f"{name}_{NOISE_SUFFIX}")
    return {"gain": gain, "noise": noise, "cpu": cpu}


def step_cells(header, netlist, folder, netlist_text, op, vdd, temp):
    """The one-cell bench on the rails of each of the model's stepped operating points."""
    cells = {}
    for name, (_, cell_commands) in step_commands(vdd, temp).items():
        state = op["steps"][name]
        cells[name] = cell_bench(header, netlist, folder, netlist_text, state["vvdd"][0], state["vnw"], state["vpw"],
                                 f"cell_{name}", cell_commands)
    return cells


def cell_results(log_text, ac_file, noise_file):
    """Stage-2 gain and input-referred noise from the cell bench's log and sweep files."""
    values = waveforms.read_op_values(log_text)
    if "onoise_total" not in values:
        raise BenchError("the cell bench printed no onoise_total")
    frequency, gain = read_sweep(ac_file, "frequency", "cell_gain")
    noise_frequency, density = read_sweep(noise_file, "frequency", "onoise_spectrum")
    return cell_figures(frequency, gain, noise_frequency, density, values["onoise_total"])


def read_vectors(naming):
    """Vector names of the read's waveforms, as Read.from_waveforms takes them."""
    return {
        "nodes": {label: f"v({node})" for label, node in BIAS_NODES.items()}
        | {f"vvdd{c}": f"v({vvdd_node(c)})" for c in range(COLUMNS)},
        "read_lines": [f"v({read_node(c)})" for c in range(COLUMNS)],
        "references": [f"v({naming.vmidl(c)})" for c in range(COLUMNS)],
        "stage3": [[f"v({naming.cell(r, c, 'v3')})" for c in range(COLUMNS)] for r in range(ROWS)],
    }


def transient_saves(netlist_text, naming):
    """Vectors of the transient, with the header, bleed and block currents among them.

    V2 of every cell is saved beside V3, so that a misread can be traced to
    its cell's stages.
    """
    vectors = read_vectors(naming)
    saves = ["v(en)", "v(clk)", "v(strobe)", "v(pre)"] + [f"v(row{r})" for r in range(ROWS)]
    saves += [f"v(bit{c})" for c in range(COLUMNS)]
    saves += [f"v({node})" for node in BIAS_NODES.values()] + [f"v({vvdd_node(c)})" for c in range(COLUMNS)]
    saves += vectors["read_lines"] + vectors["references"]
    saves += [f"v({naming.cell(r, c, node)})" for r in range(ROWS) for c in range(COLUMNS) for node in ("v2", "v3")]
    saves += [f"v({naming.cell(r, c, 'vm1')})" for r, c in FINGERPRINT_CELLS] + ["i(vdda)"]

    # Add the device currents of the block split
    (header_path, header, header_model), (bleed_path, bleed, bleed_model) = follower_devices(netlist_text, naming)
    headers = [device_current(f"xmacro.xcol{c}{header_path}", header, header_model) for c in range(COLUMNS)]
    bleeds = [device_current(f"xmacro.xcol{c}{bleed_path}", bleed, bleed_model) for c in range(COLUMNS)]
    blocks = {}
    for name, cell, path in (("reference", "akaveil_reference", "xmacro.xreference"),
                             ("bias", "akaveil_bias", "xmacro.xbias")):
        blocks[name] = [device_current(path, instance, model) for instance, model in supply_devices(netlist_text, cell)]
    saves += headers + bleeds + [name for devices in blocks.values() for name in devices]
    return saves, headers, bleeds, blocks


def transient(header, netlist, folder, netlist_text, naming):
    parameters = timing.sequencer_defaults()
    vvp = compile_sequencer(folder, parameters)
    saves, headers, bleeds, blocks = transient_saves(netlist_text, naming)
    wave_file = folder / "macro.txt"
    deck = transient_deck(header, netlist, vvp.name, saves, wave_file.name, stop_us(parameters))
    _, cpu = run_ngspice(deck, folder, "tran")
    return waveforms.read_wrdata(wave_file), headers, bleeds, blocks, cpu


def transient_agreement(waves, op_values, at, naming):
    """Worst difference in mV between the transient at a time and the operating point.

    The nodes are VM1 of the fingerprint cells, every VVDD, VNW and VPW.
    """
    probes = [naming.cell(r, c, "vm1") for r, c in FINGERPRINT_CELLS] + [vvdd_node(c) for c in range(COLUMNS)]
    probes += [BIAS_NODES["vnw"], BIAS_NODES["vpw"]]
    worst = 0.0
    for node in probes:
        name = f"v({node})"
        if name not in waves:
            raise BenchError(f"the transient saved no {name}")
        if name not in op_values:
            raise BenchError(f"the operating point printed no {name}")
        tran_mv = 1e3 * float(measure.sample(waves["time"], waves[name], at))
        worst = max(worst, abs(tran_mv - 1e3 * op_values[name]))
    return worst


def block_currents(waves, headers, bleeds, blocks, start, stop):
    """Mean current of each block over [start, stop], uA, the latches taking the remainder."""
    time_axis = waves["time"]

    def average(names):
        return measure.block_current_ua(time_axis, [waves[name.lower()] for name in names], start, stop)

    total = measure.active_current_ua(time_axis, waves["i(vdda)"], start, stop)
    reference = average(blocks["reference"])
    bias = average(blocks["bias"])
    follower = average(bleeds)
    array = average(headers) - follower
    latch = total - reference - bias - follower - array
    return {"reference": reference, "bias": bias, "follower": follower, "array": array, "latch": latch}


def model_figures(folder, document, flipped, key):
    """The model's predictions beside the transistors' read, in percent and points."""
    path = folder / MODEL_FILE
    path.write_text(json.dumps(document) + "\n")
    params = model.load(path)
    print(f"macro: model parameters in {path.name}", flush=True)

    transistor = flipped / measure.KEY_BITS
    predicted = model.die_flip_fraction(params)
    supply_step, temp_step = model_steps(params.vdd, params.temp)
    result = model.population(params)
    return {
        "flip_pct": 100 * transistor,
        "model_flip_pct": 100 * predicted,
        "model_agreement_pp": 100 * abs(predicted - transistor),
        "model_minus_transistor_pp": 100 * (predicted - transistor),
        "model_key_against_read_bits": float(np.count_nonzero(model.die_key(params) != np.asarray(key))),
        "model_native_ber_pct": 100 * model.die_native_error(params),
        "model_ber_10c_pct": 100 * model.step_flip_fraction(params, temp_step=temp_step),
        "model_ber_100mv_pct": 100 * model.step_flip_fraction(params, supply_step=supply_step),
        "follower_supply_mv_per_v": 1e3 * float(np.mean(params.supply_slope)),
        "follower_temp_mv_per_c": 1e3 * float(np.mean(params.temp_slope)),
        "population_flip_pct": 100 * result.flip_fraction,
        "population_agreement_pp": 100 * abs(result.flip_fraction - transistor),
        "population_native_ber_pct": 100 * result.native_error,
        "population_ones_fraction": result.ones_fraction,
        "inter_die_hd_pct": 100 * result.inter_die_distance,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake the akaveil macro in one transient and measure its read.")
    parser.add_argument("--enroll", action="store_true", default=bool(os.environ.get("AKAVEIL_ENROLL")),
                        help="write this read as the enrolled key of its seed (also AKAVEIL_ENROLL=1)")
    args = parser.parse_args(argv)

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = os.environ["SIGNOFF_SEED"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"macro: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    if not seed:
        print("macro: no mismatch seed; every transistor run of the macro reads one fixed-seed die", file=sys.stderr)
        return 2
    print(f"macro: corner {corner}, seed {seed}, vdd {vdd} V", flush=True)

    # Check the enrolled key before spending CPU on the transient
    enrolled = None
    if not args.enroll:
        try:
            enrolled = enrolment.entry_for(enrolment.load(ENROLMENT), seed)
        except enrolment.EnrolmentError as error:
            print(f"macro: {error}", file=sys.stderr)
            return 1

    started = time.time()
    try:
        netlist_text = Path(netlist).read_text()
        naming = column_naming(netlist_text)
        op = operating_point(header, netlist, folder, vdd, temp, naming)
        cell = cell_bench(header, netlist, folder, netlist_text, op["vvdd"][0], op["vnw"], op["vpw"])
        step_cell = step_cells(header, netlist, folder, netlist_text, op, vdd, temp)

        # Judge each cell by its margin, referred through stage 3 where that stage is linear
        margins = measure.cell_margins(op["vm1"], op["v2"], op["stage3"], op["vmid"], op["vvdd"], cell["gain"])
        marginal = measure.marginal_cells(margins, cell["noise"])
        linear = measure.stage3_linear(op["stage3"], op["vvdd"])

        waves, headers, bleeds, blocks, tran_cpu = transient(header, netlist, folder, netlist_text, naming)
        read = measure.Read.from_waveforms(waves, vdd, clock_period=timing.CLOCK_NS * 1e-9, **read_vectors(naming))
        figures = measure.evaluate(read, op["stage3"], op["vmid"], marginal)
        misreads = measure.misreads(figures)

        # Compare the transient's awake state with the operating point
        worst = transient_agreement(waves, op["values"], figures.captures[-1] - 10e-9, naming)
    except (BenchError, waveforms.WaveformError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    same = worst <= TRANSIENT_TOLERANCE_MV

    for name in measure.FINGERPRINT_NAMES:
        print(f"fingerprint_{name}_mv = {op['fingerprint'][name]:.4f}")
    print(f"fingerprint_tran_op_mv = {worst:.4f}")

    time_axis, supply = waves["time"], waves["i(vdda)"]
    currents = block_currents(waves, headers, bleeds, blocks, figures.en_rise, figures.en_fall)
    print(f"key 0x{figures.key_hex}")
    print(f"ones_fraction = {figures.ones_fraction:.4f}")
    print(f"valid_bits = {figures.valid_bits}")
    print(f"wake_us = {figures.wake_us:.4f}")
    print(f"active_current_ua = {measure.active_current_ua(time_axis, supply, figures.en_rise, figures.en_fall):.4f}")
    print(f"idle_current_na = {measure.idle_current_na(time_axis, supply, figures.en_fall):.4f}")
    for name, value in currents.items():
        print(f"{name}_current_ua = {abs(value):.4f}")
    if not figures.wake_found:
        print("macro: no row had all 16 bits valid; wake_us is the end of the read")

    # Report the cell bench and the marginal cells
    print(f"cell_gain = {cell['gain']:.4f}")
    print(f"cell_noise_mv = {cell['noise'] * 1e3:.4f}")
    print(f"macro: the cell noise is an estimate from .noise, V2 integrated from {NOISE_BAND_HZ[0]:g} Hz "
          f"to {NOISE_BAND_HZ[1]:g} Hz and divided by the stage-2 gain")
    print("macro: the one-cell bench draws its own mismatch, so cell_gain and cell_noise_mv "
          "belong to the corner and not to this die")
    print(f"marginal_cells = {int(np.count_nonzero(marginal))}")
    print(f"stage3_linear_cells = {int(np.count_nonzero(linear))}")
    print(f"precharge_error_max_mv = {figures.precharge_error_max_mv:.4f}")

    # Trace every misread to the precharge, the strobe and its cell's settling
    print(f"bits_against_op = {len(misreads)}")
    print(f"unsettled_misreads = {sum(not misread.settled for misread in misreads)}")
    for misread in misreads:
        print(f"misread row {misread.row} column {misread.column}: READ-VMIDL {misread.precharge_mv:+.3f} mV "
              f"as PRE falls, {misread.strobe_mv:+.3f} mV 2 ns before the strobe, "
              f"cell {'settled' if misread.settled else 'unsettled'}")
    print(f"forward_bias_max_mv = {figures.forward_bias_max_mv:.4f}")

    print(f"tran_cpu_s = {tran_cpu:.1f}")
    print(f"op_cpu_s = {op['cpu']:.1f}")
    print(f"cell_cpu_s = {cell['cpu'] + sum(step['cpu'] for step in step_cell.values()):.1f}")
    print(f"macro: wall time {time.time() - started:.0f} s", flush=True)

    if not same:
        print(f"macro: the transient and the operating point read different dies ({worst:.3f} mV apart)", file=sys.stderr)
        return 1

    # Typical read of this die, for the model
    if args.enroll:
        margins_mv = 1e3 * model.decision_margin(op["vm1"], op["v2"], op["stage3"], op["vmid"],
                                                 op["vvdd"][np.newaxis, :], cell["gain"])
        typical = {"margins_mv": margins_mv.reshape(-1).tolist(), "noise_mv": 1e3 * cell["noise"]}
        flipped = 0
    else:
        typical = {"margins_mv": enrolled.margins_mv, "noise_mv": enrolled.noise_mv}
        flipped = measure.flipped_bits(measure.key_from_hex(figures.key_hex), measure.key_from_hex(enrolled.key))
    print(f"flipped_bits = {flipped}")

    try:
        document = model_parameters(corner, seed, vdd, temp, op, cell, step_cell, typical)
        predictions = model_figures(folder, document, flipped, measure.key_from_hex(figures.key_hex))
    except model.ModelError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    for name, value in predictions.items():
        print(f"{name} = {value:.4f}")
    print("macro: the model's noise is the cell's .noise estimate, so its bit errors are estimates too")

    if args.enroll:
        folder = ENROL_FOLDER / corner
        folder.mkdir(parents=True, exist_ok=True)
        entry = {"key": figures.key_hex, "fingerprint_mv": op["fingerprint"], "corner": corner} | typical
        enrolment.write(folder / f"seed{seed}.json", {seed: entry}, GENERATED_BY)
        print(f"macro: enrolled seed {seed}")
        return 0

    if corner == enrolled.corner:
        worst_enrolled, same_die = measure.compare(op["fingerprint"], enrolled.fingerprint_mv, ENROLLED_TOLERANCE_MV)
        print(f"fingerprint_enrolled_mv = {worst_enrolled:.4f}")
        if not same_die:
            print("macro: the die differs from the enrolled one; run make enroll", file=sys.stderr)
            return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
