"""Sequencer in ngspice d_cosim."""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akaveil.cosim import cards  # noqa: E402
from akaveil.timing import row_cycles, sequencer_defaults  # noqa: E402

VDD = 1.8
PERIOD_NS = 100.0
START_NS = 300.0
DEFAULTS = sequencer_defaults()
WAKE_CYCLES = DEFAULTS["WAKE_CYCLES"]
PRE_CYCLES = DEFAULTS["PRE_CYCLES"]
EVAL_CYCLES = DEFAULTS["EVAL_CYCLES"]
ROW_CYCLES = row_cycles(DEFAULTS)
ROWS = 16
COLUMNS = 16
BIT_CHANGE_NS = 150.0
TOLERANCE_NS = 3.0
OUTPUT_LOAD = "20f"

SOURCES = [
    ROOT / "rtl" / "akaveil_sequencer.sv",
    ROOT / "benches" / "akaveil_sequencer_cosim.sv",
]
OUTPUTS = ["EN", "PRE", "STROBE", "DONE"] + [f"ROW{r}" for r in range(ROWS)]
VOIDING_LINE = re.compile(r"^(Error|ERROR|Fatal|error:)")
VOIDING_TEXT = ("Timestep too small", "simulation(s) aborted")


def progress(message):
    print(f"[sequencer cosim] {message}", flush=True)


def pattern_bit(row, column):
    """Bit 19 of a multiplicative hash of the key bit's index."""
    index = 16 * row + column
    return bool((index * 2654435761 % 2**32) >> 19 & 1)


def pattern_word(row):
    return sum(1 << c for c in range(COLUMNS) if pattern_bit(row, column=c))


def expected_key():
    key = 0
    for r in range(ROWS):
        key |= pattern_word(r) << (16 * r)
    return key


def start_edge_ns():
    """Time of the rising clock edge that samples start."""
    return (np.ceil(START_NS / PERIOD_NS - 0.5) + 0.5) * PERIOD_NS


def row_edge_ns(row):
    return start_edge_ns() + (1 + WAKE_CYCLES + ROW_CYCLES * row) * PERIOD_NS


def stop_ns():
    """Ten cycles past the edge that raises done."""
    return row_edge_ns(ROWS) + 10 * PERIOD_NS


def bit_source(column):
    """PWL that holds row r's bit from 150 ns after the row's ROW edge."""
    points = [(0.0, 0.0 if pattern_bit(0, column) else VDD)]
    for r in range(ROWS):
        change = row_edge_ns(r) + BIT_CHANGE_NS
        points.append((change, points[-1][1]))
        points.append((change + 1.0, VDD if pattern_bit(r, column) else 0.0))
    text = " ".join(f"{t:g}n {v:g}" for t, v in points)
    return f"vbit{column} bit{column}_src 0 PWL({text})"


def write_deck(folder, vvp):
    wave = folder / "waves.txt"
    lines = [
        "akaveil sequencer in d_cosim",
        f".param vdd={VDD}",
        "vvddd VDDD 0 {vdd}",
        cards(vvp, start_ns=START_NS, clock_period_ns=PERIOD_NS),
        "* Column bits",
    ]
    for c in range(COLUMNS):
        lines += [bit_source(c), f"rbit{c} bit{c}_src BIT{c} 1k", f"cbit{c} BIT{c} 0 5f"]
    lines.append("* Output loads")
    lines += [f"cload_{node.lower()} {node} 0 {OUTPUT_LOAD}" for node in OUTPUTS]
    vectors = " ".join(f"v({node})" for node in OUTPUTS)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 1n {stop_ns():g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "sequencer_cosim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, wave


def crossings(time_ns, volts, level):
    """Rising and falling crossing times, linearly interpolated."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in index:
        t = time_ns[i] + (level - volts[i]) * (time_ns[i + 1] - time_ns[i]) / (
            volts[i + 1] - volts[i]
        )
        (rises if above[i + 1] else falls).append(t)
    return np.array(rises), np.array(falls)


def assert_near(measured, expected, what):
    assert abs(measured - expected) <= TOLERANCE_NS, (
        f"{what}: {measured:.2f} ns, expected {expected:.2f} ns"
    )


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("sequencer_cosim")

    # Compile the wrapper and the sequencer
    vvp = folder / "akaveil_sequencer_cosim.vvp"
    progress("compiling with iverilog -g2012")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in SOURCES],
        check=True,
    )

    # Run the deck in batch mode
    deck, wave = write_deck(folder, vvp)
    progress(f"running ngspice on {deck.name} to {stop_ns() / 1000:g} us")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    progress(f"ngspice ended with code {result.returncode} after {cpu_s:.2f} s of CPU")
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0, output[-3000:]

    # Load the waveforms
    assert wave.exists(), "ngspice wrote no waveform file"
    with wave.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(wave, skiprows=1)
    columns = {name.lower(): data[:, i] for i, name in enumerate(names)}
    progress(f"read {data.shape[0]} time points of {len(names) - 1} nodes")
    return {"output": output, "time_ns": columns["time"] * 1e9, "columns": columns}


def edges(run, node):
    return crossings(run["time_ns"], run["columns"][f"v({node.lower()})"], VDD / 2)


def test_log_is_clean(run):
    for line in run["output"].splitlines():
        assert not VOIDING_LINE.match(line), line
        assert not any(text in line for text in VOIDING_TEXT), line
    progress("log holds no error line")


def test_key_matches_pattern(run):
    found = re.findall(r"^sequencer_key 0x([0-9a-fA-Fxz]+)$", run["output"], re.M)
    assert len(found) == 1, f"expected one sequencer_key line, found {found}"
    assert re.fullmatch(r"[0-9a-f]{64}", found[0]), f"key holds unknown bits: {found[0]}"
    key = int(found[0], 16)
    assert key == expected_key(), f"key 0x{key:064x}, pattern 0x{expected_key():064x}"
    progress(f"key 0x{key:064x} matches the column pattern")


def test_enable_window(run):
    rises, falls = edges(run, "EN")
    assert len(rises) == 1 and len(falls) == 1, (rises, falls)
    assert_near(rises[0], start_edge_ns(), "EN rise")
    high = run["columns"]["v(en)"].max()
    assert abs(high - VDD) <= 0.01 * VDD, f"EN high level {high:.3f} V, supply {VDD} V"
    cycles = (falls[0] - rises[0]) / PERIOD_NS
    assert abs(cycles - (1 + WAKE_CYCLES + ROW_CYCLES * ROWS)) * PERIOD_NS <= TOLERANCE_NS, cycles
    progress(f"EN high for {cycles:.3f} cycles")


def test_row_slots(run):
    for r in range(ROWS):
        rises, falls = edges(run, f"ROW{r}")
        assert len(rises) == 1 and len(falls) == 1, (r, rises, falls)
        assert_near(rises[0], row_edge_ns(r) + PRE_CYCLES * PERIOD_NS, f"ROW{r} rise")
        assert_near(falls[0], row_edge_ns(r) + (ROW_CYCLES - 1) * PERIOD_NS, f"ROW{r} fall")
    progress(f"every row is high from cycle {PRE_CYCLES}, as PRE falls, to cycle {ROW_CYCLES - 1} of its own slot")


def test_precharge_and_strobe(run):
    pre_rises, pre_falls = edges(run, "PRE")
    strobe_rises, strobe_falls = edges(run, "STROBE")
    for name, found in [("PRE", pre_rises), ("STROBE", strobe_rises)]:
        assert len(found) == ROWS, f"{name} rose {len(found)} times"
    en_rise = edges(run, "EN")[0][0]

    # PRE rises with EN and stays high through the wait into row 0
    assert_near(pre_rises[0], en_rise, "PRE rise with EN")
    for r in range(ROWS):
        slot = row_edge_ns(r)
        if r > 0:
            assert_near(pre_rises[r], slot, f"row {r} PRE rise")
        assert_near(pre_falls[r], slot + PRE_CYCLES * PERIOD_NS, f"row {r} PRE fall")
        assert_near(strobe_rises[r], slot + (ROW_CYCLES - 2) * PERIOD_NS, f"row {r} STROBE rise")
        assert_near(strobe_falls[r], slot + (ROW_CYCLES - 1) * PERIOD_NS, f"row {r} STROBE fall")

    delay_us = (strobe_rises[0] - en_rise) / 1000
    expected_us = (1 + WAKE_CYCLES + PRE_CYCLES + EVAL_CYCLES) * PERIOD_NS / 1000
    assert abs(delay_us - expected_us) * 1000 <= TOLERANCE_NS, (delay_us, expected_us)
    progress(f"PRE through the wait and in the first {PRE_CYCLES} cycles, STROBE in cycle {ROW_CYCLES - 2} "
             f"of every row, first strobe {delay_us:.4f} us after EN")


def test_done_after_enable(run):
    en_fall = edges(run, "EN")[1][0]
    rises, falls = edges(run, "DONE")
    assert len(rises) == 1 and len(falls) == 0, (rises, falls)
    assert_near(rises[0], en_fall, "DONE rise")
    assert run["columns"]["v(done)"][-1] > 0.9 * VDD
    progress("DONE rises with the EN fall and holds")
