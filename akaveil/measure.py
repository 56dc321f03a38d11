"""Macro read figures."""

from __future__ import annotations

import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import numpy as np

ROWS = 16
COLUMNS = 16
KEY_BITS = ROWS * COLUMNS

SAMPLE_LEAD = 10e-9
CAPTURE_GUARD = 10e-9
BIT_LEAD = 1e-9
STROBE_LEAD = 2e-9
ROW_LEAD = 10e-9
SETTLE_FRACTION = 0.01
REFERENCE_ROWS = slice(8, 16)
PRECHARGE_WINDOW = 1e-3
RAIL_FRACTION = 0.1
MARGINAL_SIGMAS = 3.0
IDLE_DELAY = 1e-6
IDLE_SPAN = 1e-6

# Rails that set the cells' state, judged by the median rule
RAIL_LABELS = ("vbp", "vbias", "vnw", "vpw") + tuple(f"vvdd{column}" for column in range(COLUMNS))
NODE_LABELS = RAIL_LABELS + ("vmid",)
FINGERPRINT_NAMES = ("vm1_r0_c0", "vm1_r7_c7", "vm1_r15_c15", "vvdd_c0", "vnw", "vpw")


class MeasureError(Exception):
    """Waveforms from which a figure cannot be measured."""


@dataclass
class Read:
    """Waveforms of one macro read on a common time grid (seconds, volts).

    rows holds ROW[r] as [row, time], read_lines and references hold READ and
    VMIDL of each column as [column, time], and stage3 holds V3 of every cell
    as [row, column, time].
    """

    time: np.ndarray
    en: np.ndarray
    clk: np.ndarray
    strobe: np.ndarray
    pre: np.ndarray
    rows: np.ndarray
    bits: list[np.ndarray]
    read_lines: np.ndarray
    references: np.ndarray
    stage3: np.ndarray
    nodes: dict[str, np.ndarray]
    vddd: float
    clock_period: float = 100e-9

    def __post_init__(self) -> None:
        self.time = np.asarray(self.time, dtype=float)
        if self.time.ndim != 1 or self.time.size < 2:
            raise MeasureError("time must be a 1-D array of 2 points or more")
        if np.any(np.diff(self.time) < 0):
            raise MeasureError("time decreases")
        if not self.vddd > 0:
            raise MeasureError(f"vddd must be positive, got {self.vddd!r}")
        if not self.clock_period > 0:
            raise MeasureError(f"clock_period must be positive, got {self.clock_period!r}")
        if len(self.bits) != COLUMNS:
            raise MeasureError(f"{len(self.bits)} bit waveforms, the macro has {COLUMNS} columns")
        missing = [label for label in NODE_LABELS if label not in self.nodes]
        if missing:
            raise MeasureError(f"the read has no waveform of {', '.join(missing)}")

        self.en = self._checked("v(en)", self.en)
        self.clk = self._checked("v(clk)", self.clk)
        self.strobe = self._checked("v(strobe)", self.strobe)
        self.pre = self._checked("v(pre)", self.pre)
        self.rows = self._checked("ROW lines", self.rows, (ROWS,))
        self.bits = [self._checked(f"bit {column}", wave) for column, wave in enumerate(self.bits)]
        self.read_lines = self._checked("READ lines", self.read_lines, (COLUMNS,))
        self.references = self._checked("VMIDL nodes", self.references, (COLUMNS,))
        self.stage3 = self._checked("stage-3 outputs", self.stage3, (ROWS, COLUMNS))
        self.nodes = {name: self._checked(name, wave) for name, wave in self.nodes.items()}

    def _checked(self, name: str, wave, count: tuple[int, ...] = ()) -> np.ndarray:
        try:
            wave = np.asarray(wave, dtype=float)
        except ValueError:
            raise MeasureError(f"{name} are not waveforms of equal length") from None
        if wave.shape != count + self.time.shape:
            raise MeasureError(f"{name}: shape {wave.shape}, the read needs {count + self.time.shape}")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name}: values that are not finite")
        return wave

    @classmethod
    def from_waveforms(
        cls,
        waves: Mapping[str, np.ndarray],
        vddd: float,
        nodes: Mapping[str, str] | Sequence[str],
        read_lines: Sequence[str],
        references: Sequence[str],
        stage3: Sequence[Sequence[str]],
        bits: Sequence[str] | None = None,
        rows: Sequence[str] | None = None,
        en: str = "v(en)",
        clk: str = "v(clk)",
        strobe: str = "v(strobe)",
        pre: str = "v(pre)",
        clock_period: float = 100e-9,
    ) -> Read:
        """Pick a read's vectors by name from a read_wrdata result.

        nodes maps a label to a vector name, or lists vector names used as
        their own labels. stage3 names V3 as [row][column]. bits defaults to
        v(bit0) to v(bit15) and rows to v(row0) to v(row15).
        """
        if bits is None:
            bits = [f"v(bit{column})" for column in range(COLUMNS)]
        if rows is None:
            rows = [f"v(row{row})" for row in range(ROWS)]
        if not isinstance(nodes, Mapping):
            nodes = {name: name for name in nodes}

        def vector(name: str) -> np.ndarray:
            try:
                return waves[name.lower()]
            except KeyError:
                raise MeasureError(f"vector {name} is not in the waveforms") from None

        def vectors(names: Sequence[str], count: int, what: str) -> list[np.ndarray]:
            if len(names) != count:
                raise MeasureError(f"{len(names)} {what} named, the macro has {count}")
            return [vector(name) for name in names]

        if len(stage3) != ROWS:
            raise MeasureError(f"stage-3 outputs named for {len(stage3)} rows, the macro has {ROWS}")
        return cls(
            time=vector("time"),
            en=vector(en),
            clk=vector(clk),
            strobe=vector(strobe),
            pre=vector(pre),
            rows=vectors(rows, ROWS, "ROW lines"),
            bits=vectors(bits, COLUMNS, "bit outputs"),
            read_lines=vectors(read_lines, COLUMNS, "READ lines"),
            references=vectors(references, COLUMNS, "VMIDL nodes"),
            stage3=[vectors(names, COLUMNS, f"stage-3 outputs of row {row}") for row, names in enumerate(stage3)],
            nodes={label: vector(name) for label, name in nodes.items()},
            vddd=vddd,
            clock_period=clock_period,
        )


@dataclass
class Figures:
    """Figures of one read. Arrays are indexed [row] or [row, column]."""

    en_rise: float
    en_fall: float
    strobes: np.ndarray
    captures: np.ndarray
    precharge_falls: np.ndarray
    row_rises: np.ndarray
    samples: dict[str, np.ndarray]
    settled: np.ndarray
    precharge_error: np.ndarray
    strobe_difference: np.ndarray
    precharged: np.ndarray
    precharge_error_max_mv: float
    bit_volts: np.ndarray
    values: np.ndarray
    full_rail: np.ndarray
    op_agrees: np.ndarray
    cell_settled: np.ndarray
    marginal: np.ndarray
    valid: np.ndarray
    valid_bits: int
    forward_bias_max_mv: float
    key: list[int]
    key_hex: str
    ones_fraction: float
    wake_us: float
    wake_found: bool


@dataclass
class Misread:
    """A decided cell that read against its operating point, READ - VMIDL in mV."""

    row: int
    column: int
    precharge_mv: float
    strobe_mv: float
    settled: bool


# Edges and sampling

def crossings(time, wave, level: float, rising: bool = True) -> np.ndarray:
    """Times at which wave crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    before, after = wave[:-1], wave[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    start, stop = time[index], time[index + 1]
    return start + (level - before[index]) * (stop - start) / (after[index] - before[index])


def sample(time, wave, at) -> np.ndarray:
    """Values of wave at the times at, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError(
            f"sample time outside the waveform ({time[0]:.9g} to {time[-1]:.9g} s): "
            f"{np.min(at):.9g} to {np.max(at):.9g} s"
        )
    return np.interp(at, time, np.asarray(wave, dtype=float))


def enable_edges(time, en, vddd: float) -> tuple[float, float]:
    """First rise of v(en) through vddd/2 and the first fall after it."""
    rises = crossings(time, en, vddd / 2)
    if rises.size == 0:
        raise MeasureError("v(en) never rises through vddd/2")
    falls = crossings(time, en, vddd / 2, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"v(en) never falls through vddd/2 after its rise at {rises[0]:.9g} s")
    return float(rises[0]), float(falls[0])


def strobe_edges(read: Read) -> np.ndarray:
    """Rising crossings of v(strobe) through vddd/2, one a row."""
    edges = crossings(read.time, read.strobe, read.vddd / 2)
    if edges.size != ROWS:
        raise MeasureError(f"v(strobe) rises {edges.size} times, a read has {ROWS} rows")
    return edges


def capture_edges(read: Read, strobes: np.ndarray) -> np.ndarray:
    """First rising clock crossing more than 10 ns after each strobe edge."""
    clock = crossings(read.time, read.clk, read.vddd / 2)
    captures = np.empty(len(strobes))
    for row, strobe in enumerate(strobes):
        later = clock[clock > strobe + CAPTURE_GUARD]
        if later.size == 0:
            raise MeasureError(f"no clock edge after the strobe of row {row} at {strobe:.9g} s")
        # Refuse a later edge, which means a missing clock pulse and other stored bits.
        if later[0] > strobe + CAPTURE_GUARD + read.clock_period:
            raise MeasureError(
                f"no clock edge within one period after the strobe of row {row} at {strobe:.9g} s"
            )
        captures[row] = later[0]
    return captures


def _one_edge_a_row(name: str, edges: np.ndarray, en_rise: float, strobes: np.ndarray, row: int) -> float:
    previous = en_rise if row == 0 else strobes[row - 1]
    inside = edges[(edges > previous) & (edges < strobes[row])]
    if inside.size != 1:
        raise MeasureError(
            f"{name} {inside.size} times between {previous:.9g} s and the strobe of row {row} "
            f"at {strobes[row]:.9g} s, a row has one"
        )
    return float(inside[0])


def precharge_edges(read: Read, en_rise: float, strobes: np.ndarray) -> np.ndarray:
    """The one falling crossing of v(pre) through vddd/2 before each row's strobe."""
    falls = crossings(read.time, read.pre, read.vddd / 2, rising=False)
    return np.array([_one_edge_a_row("v(pre) falls", falls, en_rise, strobes, row) for row in range(ROWS)])


def row_edges(read: Read, en_rise: float, strobes: np.ndarray) -> np.ndarray:
    """The one rising crossing of ROW[r] through vddd/2 before the strobe of row r."""
    edges = np.empty(ROWS)
    for row in range(ROWS):
        rises = crossings(read.time, read.rows[row], read.vddd / 2)
        edges[row] = _one_edge_a_row(f"ROW{row} rises", rises, en_rise, strobes, row)
    return edges


# Rows and bits

def rail_samples(read: Read, strobes: np.ndarray) -> dict[str, np.ndarray]:
    """Each rail of the median rule 10 ns before each strobe edge."""
    at = np.asarray(strobes) - SAMPLE_LEAD
    return {label: sample(read.time, read.nodes[label], at) for label in RAIL_LABELS}


def settled_rows(samples: Mapping[str, np.ndarray]) -> np.ndarray:
    """Rows whose every rail sample lies within 1% of the median of that rail over rows 8 to 15."""
    if not samples:
        raise MeasureError("no rail samples to judge settling by")
    settled = np.ones(ROWS, dtype=bool)
    for name, values in samples.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (ROWS,) or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} needs {ROWS} finite samples, got {values.size}")
        reference = float(np.median(values[REFERENCE_ROWS]))
        settled &= np.abs(values - reference) <= SETTLE_FRACTION * abs(reference)
    return settled


def read_differences(read: Read, at: np.ndarray) -> np.ndarray:
    """READ minus VMIDL of every column at one instant a row, volts [row, column]."""
    at = np.asarray(at, dtype=float)
    return np.column_stack([sample(read.time, read.read_lines[column] - read.references[column], at)
                            for column in range(COLUMNS)])


def precharged_bits(precharge_error: np.ndarray, op_stage3=None, op_vmid: float | None = None,
                    marginal=None) -> np.ndarray:
    """Bits whose READ lay no more than 1 mV from VMIDL against their cell as PRE fell.

    The sample is taken at the instant v(pre) falls through vddd/2. The macro's
    drivers delay PRE on its way to the latches, so the switches still conduct
    then, and the sample holds the level that they leave, before their charge
    injection.

    The row rises on the clock edge on which PRE falls, so the sample may
    already hold the start of a decided cell's pull through the row switch.
    That part leans the way the cell reads and is not an error, so only a
    difference against the cell's operating point is judged. A marginal cell, or a read with no operating
    point, is judged on the magnitude.
    """
    error = _cell_array("READ - VMIDL", precharge_error)
    against = np.abs(error)
    if op_stage3 is not None:
        if op_vmid is None or marginal is None:
            raise MeasureError("the precharge check needs op_stage3, op_vmid and the marginal cells")
        side = np.where(op_reads_one(op_stage3, op_vmid), 1.0, -1.0)
        decided = ~np.asarray(marginal, dtype=bool)
        against = np.where(decided, -side * error, against)
    return against <= PRECHARGE_WINDOW


def bit_levels(read: Read, captures: np.ndarray) -> np.ndarray:
    """Latch outputs 1 ns before each row's capture edge, volts [row, column]."""
    at = np.asarray(captures) - BIT_LEAD
    return np.column_stack([sample(read.time, wave, at) for wave in read.bits])


def full_rail(volts: np.ndarray, vddd: float) -> np.ndarray:
    """Outputs within 10% of vddd from either rail."""
    volts = np.asarray(volts, dtype=float)
    return (volts <= RAIL_FRACTION * vddd) | (volts >= (1 - RAIL_FRACTION) * vddd)


def bit_values(volts: np.ndarray, vddd: float) -> np.ndarray:
    """Bit value 1 where the output is above vddd/2."""
    return (np.asarray(volts, dtype=float) > vddd / 2).astype(int)


# Marginal cells

def _cell_array(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != (ROWS, COLUMNS):
        raise MeasureError(f"{name} has shape {array.shape}, the array has {(ROWS, COLUMNS)}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def _column_rails(vvdd) -> np.ndarray:
    array = np.asarray(vvdd, dtype=float)
    if array.shape != (COLUMNS,) or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasureError(f"VVDD needs {COLUMNS} positive finite values, one a column, got shape {array.shape}")
    return array[np.newaxis, :]


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def stage1_offsets(vm1, v2, gain: float) -> np.ndarray:
    """VM1 minus the stage-2 trip point, (VM1 - V2) / (1 + A), volts [row, column].

    Stage 2 inverts around its own trip point VM2, so V2 = VM2 - A (VM1 - VM2).
    """
    gain = _positive("stage gain", gain)
    return (_cell_array("VM1", vm1) - _cell_array("V2", v2)) / (1 + gain)


# Stage 3 is linear while its output lies more than 10% of VVDD from either
# rail, the bound that the key model uses (model.RAIL_FRACTION). Closer to a
# rail the device on that side leaves saturation and the gain collapses. A unit
# pair at tt on a 0.56 V rail (hand run, no mismatch) keeps 0.44 to 0.54 of its
# trip-point gain at 10% and 0.16 at 5%, so V3 there shows that the cell
# decided, not by how much.

def stage3_linear(v3, vvdd) -> np.ndarray:
    """Cells whose stage-3 output lies in the linear range of stage 3, [row, column]."""
    # Import the model here, because it takes the array size from this module
    from akaveil import model

    v3 = _cell_array("V3", v3)
    rails = _column_rails(vvdd)
    return (v3 > model.RAIL_FRACTION * rails) & (v3 < (1 - model.RAIL_FRACTION) * rails)


def cell_margins(vm1, v2, v3, vmid: float, vvdd, gain: float) -> np.ndarray:
    """Each cell's distance from its decision referred to stage 1, volts [row, column].

    Where V3 lies in the linear range the decision is referred through stage 3
    as the key model refers it, (V3 - VMID) / A^2, so that a stage-3 trip
    point that cancels the stage-1 offset counts. Elsewhere it is the stage-1
    offset alone, because a rail says nothing of the margin.
    """
    from akaveil import model

    offsets = stage1_offsets(vm1, v2, gain)
    if isinstance(vmid, bool) or not isinstance(vmid, (int, float)) or not math.isfinite(vmid):
        raise MeasureError(f"VMID must be a finite number, got {vmid!r}")
    linear = stage3_linear(v3, vvdd)
    referred = model.decision_margin(vm1, v2, v3, vmid, _column_rails(vvdd), gain)
    return np.where(linear, referred, offsets)


def marginal_cells(margins, noise: float) -> np.ndarray:
    """Cells whose margin is smaller than three times the input-referred noise."""
    noise = _positive("cell noise", noise)
    return np.abs(_cell_array("cell margins", margins)) < MARGINAL_SIGMAS * noise


def op_reads_one(op_stage3, op_vmid: float) -> np.ndarray:
    """Cells whose operating point reads 1, its stage-3 output above VMID, [row, column]."""
    stage3 = _cell_array("op_stage3", op_stage3)
    if not math.isfinite(op_vmid):
        raise MeasureError(f"operating point VMID is not finite: {op_vmid!r}")
    return stage3 > op_vmid


def op_agreement(values: np.ndarray, op_stage3=None, op_vmid: float | None = None, marginal=None) -> np.ndarray:
    """Bits that read the sign of their cell's operating point, [row, column].

    The operating point says 1 when the stage-3 output is above VMID. Marginal
    cells are not judged and always agree. With no operating point every bit
    agrees.
    """
    values = np.asarray(values)
    given = [item is not None for item in (op_stage3, op_vmid, marginal)]
    if not any(given):
        return np.ones(values.shape, dtype=bool)
    if not all(given):
        raise MeasureError("the operating point check needs op_stage3, op_vmid and the marginal cells")
    reads_one = op_reads_one(op_stage3, op_vmid)
    marginal = np.asarray(marginal)
    if marginal.shape != (ROWS, COLUMNS) or marginal.dtype != bool:
        raise MeasureError(f"marginal cells must be a boolean array of shape {(ROWS, COLUMNS)}")
    return marginal | (values == reads_one)


def settled_cells(read: Read, row_rises: np.ndarray, op_stage3=None, op_vmid: float | None = None) -> np.ndarray:
    """Cells whose V3 lay on their operating point's side of VMID 10 ns before their row rose, [row, column].

    VMID is the transient's own at the same instant. With no operating point
    every cell counts as settled.
    """
    if op_stage3 is None or op_vmid is None:
        return np.ones((ROWS, COLUMNS), dtype=bool)
    reads_one = op_reads_one(op_stage3, op_vmid)
    at = np.asarray(row_rises, dtype=float) - ROW_LEAD
    early = np.array([[sample(read.time, read.stage3[row, column], at[row]) for column in range(COLUMNS)]
                      for row in range(ROWS)])
    vmid = sample(read.time, read.nodes["vmid"], at)
    return (early > vmid[:, np.newaxis]) == reads_one


def misreads(figures: Figures) -> list[Misread]:
    """Bits of decided cells that read against their operating point, row by row."""
    return [
        Misread(row=int(row), column=int(column),
                precharge_mv=1e3 * float(figures.precharge_error[row, column]),
                strobe_mv=1e3 * float(figures.strobe_difference[row, column]),
                settled=bool(figures.cell_settled[row, column]))
        for row, column in zip(*np.nonzero(~figures.op_agrees))
    ]


# Forward bias

def forward_bias_max_mv(time, vvdd: Sequence, vnw, start: float, stop: float) -> float:
    """Largest VVDD[c] - VNW over every column and over [start, stop], mV."""
    time = np.asarray(time, dtype=float)
    if len(vvdd) != COLUMNS:
        raise MeasureError(f"{len(vvdd)} VVDD waveforms, the macro has {COLUMNS} columns")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window from {start:.9g} to {stop:.9g} s is empty or outside the waveform")
    vnw = np.asarray(vnw, dtype=float)
    if vnw.shape != time.shape:
        raise MeasureError(f"VNW has {vnw.size} points, time has {time.size}")

    # Judge the difference at every point, since VVDD and VNW peak at different times
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    well = np.interp(points, time, vnw)
    worst = -math.inf
    for column, wave in enumerate(vvdd):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"VVDD of column {column} has {wave.size} points, time has {time.size}")
        worst = max(worst, float(np.max(np.interp(points, time, wave) - well)))
    if not math.isfinite(worst):
        raise MeasureError("forward bias is not finite")
    return worst * 1e3


def wake_time(en_rise: float, strobes: np.ndarray, valid: np.ndarray) -> tuple[float, bool]:
    """Time from en to the strobe of the first fully valid row, in us.

    With no fully valid row the time runs to the last strobe plus one row
    period (the mean strobe spacing), and the flag is False.
    """
    strobes = np.asarray(strobes, dtype=float)
    if strobes[0] <= en_rise:
        raise MeasureError(f"first strobe at {strobes[0]:.9g} s is not after en rises at {en_rise:.9g} s")
    rows = np.nonzero(np.all(valid, axis=1))[0]
    if rows.size:
        return float((strobes[rows[0]] - en_rise) * 1e6), True
    period = (strobes[-1] - strobes[0]) / (len(strobes) - 1)
    return float((strobes[-1] + period - en_rise) * 1e6), False


def evaluate(read: Read, op_stage3=None, op_vmid: float | None = None, marginal=None) -> Figures:
    """Measure every bit figure of one read."""
    en_rise, en_fall = enable_edges(read.time, read.en, read.vddd)
    strobes = strobe_edges(read)
    captures = capture_edges(read, strobes)
    precharge_falls = precharge_edges(read, en_rise, strobes)
    row_rises = row_edges(read, en_rise, strobes)

    # Judge the rails, the precharge and the bits
    samples = rail_samples(read, strobes)
    settled = settled_rows(samples)
    precharge_error = read_differences(read, precharge_falls)
    precharged = precharged_bits(precharge_error, op_stage3, op_vmid, marginal)
    volts = bit_levels(read, captures)
    values = bit_values(volts, read.vddd)
    rail = full_rail(volts, read.vddd)
    agrees = op_agreement(values, op_stage3, op_vmid, marginal)
    valid = settled[:, None] & precharged & rail & agrees

    # Take the forward bias over the awake window
    vvdd = [read.nodes[f"vvdd{column}"] for column in range(COLUMNS)]
    forward_bias = forward_bias_max_mv(read.time, vvdd, read.nodes["vnw"], en_rise, en_fall)

    key = key_from_values(values)
    wake_us, wake_found = wake_time(en_rise, strobes, valid)
    return Figures(
        en_rise=en_rise,
        en_fall=en_fall,
        strobes=strobes,
        captures=captures,
        precharge_falls=precharge_falls,
        row_rises=row_rises,
        samples=samples,
        settled=settled,
        precharge_error=precharge_error,
        strobe_difference=read_differences(read, strobes - STROBE_LEAD),
        precharged=precharged,
        precharge_error_max_mv=1e3 * float(np.max(np.abs(precharge_error))),
        bit_volts=volts,
        values=values,
        full_rail=rail,
        op_agrees=agrees,
        cell_settled=settled_cells(read, row_rises, op_stage3, op_vmid),
        marginal=np.zeros((ROWS, COLUMNS), dtype=bool) if marginal is None else np.asarray(marginal),
        valid=valid,
        valid_bits=int(np.count_nonzero(valid)),
        forward_bias_max_mv=forward_bias,
        key=key,
        key_hex=key_hex(key),
        ones_fraction=ones_fraction(key),
        wake_us=wake_us,
        wake_found=wake_found,
    )


# Keys

def _checked_key(key, name: str = "key") -> np.ndarray:
    bits = np.asarray(key)
    if bits.ndim != 1 or bits.size != KEY_BITS:
        raise MeasureError(f"{name} has {bits.size} bits, a key has {KEY_BITS}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


def key_from_values(values: np.ndarray) -> list[int]:
    """Key with key[16*r + c] the bit of row r, column c."""
    values = np.asarray(values)
    if values.shape != (ROWS, COLUMNS):
        raise MeasureError(f"bit values have shape {values.shape}, expected {(ROWS, COLUMNS)}")
    return [int(bit) for bit in values.reshape(KEY_BITS)]


def key_hex(key) -> str:
    """64 hex digits, key[255] in the first digit's top bit."""
    bits = _checked_key(key)
    number = 0
    for index in range(KEY_BITS - 1, -1, -1):
        number = (number << 1) | int(bits[index])
    return f"{number:0{KEY_BITS // 4}x}"


def key_from_hex(text: str) -> list[int]:
    """Inverse of key_hex."""
    if len(text) != KEY_BITS // 4 or any(char not in "0123456789abcdefABCDEF" for char in text):
        raise MeasureError(f"key {text!r} is not {KEY_BITS // 4} hex digits")
    number = int(text, 16)
    return [(number >> index) & 1 for index in range(KEY_BITS)]


def ones_fraction(key) -> float:
    return float(np.count_nonzero(_checked_key(key))) / KEY_BITS


def flipped_bits(key, enrolled_key) -> int:
    """Count of positions where two keys differ."""
    return int(np.count_nonzero(_checked_key(key) != _checked_key(enrolled_key, "enrolled key")))


# Currents

def window_mean(time, wave, start: float, stop: float) -> float:
    """Trapezoidal mean of wave over [start, stop] on a non-uniform grid.

    At a step written as a repeated time point on a window edge, the value
    inside the window is taken.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not stop > start:
        raise MeasureError(f"window from {start:.9g} to {stop:.9g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"waveform spans {time[0]:.9g} to {time[-1]:.9g} s, the window needs {start:.9g} to {stop:.9g} s"
        )

    # Take the value at start from the right
    index = int(np.searchsorted(time, start, side="right")) - 1
    if time[index] == start:
        first = wave[index]
    else:
        first = np.interp(start, time[index:index + 2], wave[index:index + 2])

    # Take the value at stop from the left
    index = int(np.searchsorted(time, stop, side="left"))
    if time[index] == stop:
        last = wave[index]
    else:
        last = np.interp(stop, time[index - 1:index + 1], wave[index - 1:index + 1])

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([first], wave[inside], [last]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def active_current_ua(time, current, en_rise: float, en_fall: float) -> float:
    """Magnitude of the mean supply current from en rise to en fall, uA.

    The mean is taken before the magnitude, so that the displacement current of
    fast edges, which flows both ways, is not rectified into a false draw.
    """
    return abs(window_mean(time, current, en_rise, en_fall)) * 1e6


def idle_current_na(time, current, en_fall: float) -> float:
    """Magnitude of the mean supply current over 1 us starting 1 us after en falls, nA."""
    start = en_fall + IDLE_DELAY
    return abs(window_mean(time, current, start, start + IDLE_SPAN)) * 1e9


def block_current_ua(time, currents: Sequence, start: float, stop: float) -> float:
    """Window mean of the summed device currents, uA."""
    if len(currents) == 0:
        raise MeasureError("no current waveforms for the block")
    time = np.asarray(time, dtype=float)
    total = np.zeros_like(time)
    for index, wave in enumerate(currents):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"current {index} has {wave.size} points, time has {time.size}")
        total += wave
    return window_mean(time, total, start, stop) * 1e6


# Die fingerprint

def fingerprint(vm1_r0_c0: float, vm1_r7_c7: float, vm1_r15_c15: float, vvdd_c0: float,
                vnw: float, vpw: float) -> dict[str, float]:
    """Die fingerprint in mV from node voltages in volts."""
    volts = (vm1_r0_c0, vm1_r7_c7, vm1_r15_c15, vvdd_c0, vnw, vpw)
    if not all(math.isfinite(value) for value in volts):
        raise MeasureError(f"fingerprint voltages are not finite: {volts}")
    return {name: value * 1e3 for name, value in zip(FINGERPRINT_NAMES, volts)}


def compare(a: Mapping[str, float], b: Mapping[str, float], tolerance_mv: float = 0.1) -> tuple[float, bool]:
    """Worst difference of two fingerprints in mV, and whether it is within tolerance."""
    for which, values in (("first", a), ("second", b)):
        if set(values) != set(FINGERPRINT_NAMES):
            raise MeasureError(
                f"{which} fingerprint has values {sorted(values)}, expected {list(FINGERPRINT_NAMES)}"
            )
    worst = max(abs(float(a[name]) - float(b[name])) for name in FINGERPRINT_NAMES)
    if not math.isfinite(worst):
        raise MeasureError("fingerprint values are not finite")
    return worst, worst <= tolerance_mv
