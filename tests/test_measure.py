"""Macro figure tests on synthetic reads."""

import dataclasses
import math
import re

import numpy as np
import pytest

from akaveil import measure
from akaveil.measure import MeasureError, Read

VDDD = 1.8
PERIOD = 100e-9
ROW_PERIOD = 5 * PERIOD
EDGE = 1e-9
EN_RISE = 0.3e-6
FIRST_STROBE = 3.7e-6
EN_FALL = FIRST_STROBE + 15 * ROW_PERIOD + 2 * PERIOD
STOP = EN_FALL + 2.5e-6
PRE_LEAD = 2 * PERIOD
ROW_LEAD = PRE_LEAD
ROW_HOLD = PERIOD
LEVELS = {"vbp": 1.25, "vbias": 0.95, "vmid": 0.38, "vnw": 0.33, "vpw": 0.36}
LEVELS.update({f"vvdd{column}": 0.45 for column in range(16)})
READ_SWING = 0.02
STAGE3_SWING = 0.2


def known_key():
    generator = np.random.default_rng(7)
    return [int(bit) for bit in generator.integers(0, 2, 256)]


def strobe_times(count=16):
    return FIRST_STROBE + ROW_PERIOD * np.arange(count)


def precharge_falls():
    return strobe_times() - PRE_LEAD


def row_rises():
    return strobe_times() - ROW_LEAD


def plateau(time, start, stop, height):
    """Step of height held from start to stop, with 1 ns ramps outside both ends."""
    rise = np.clip((time - start + EDGE) / EDGE, 0.0, 1.0)
    fall = np.clip((stop + EDGE - time) / EDGE, 0.0, 1.0)
    return height * np.minimum(rise, fall)


def ramps(time, start_level, steps):
    """Waveform that moves to each (crossing time, level) step by a 1 ns ramp."""
    wave = np.full(time.shape, float(start_level))
    level = start_level
    for crossing, target in steps:
        progress = np.clip((time - (crossing - EDGE / 2)) / EDGE, 0.0, 1.0)
        wave += (target - level) * progress
        level = target
    return wave


def triangles(time, peaks):
    """Sum of triangles given as (start, apex, end, height)."""
    wave = np.zeros(time.shape)
    for start, apex, end, height in peaks:
        rise = np.clip((time - start) / (apex - start), 0.0, 1.0)
        fall = np.clip((end - time) / (end - apex), 0.0, 1.0)
        wave += height * np.minimum(rise, fall)
    return wave


def synthetic_read(
    key=None,
    strobe_count=16,
    strobe_delay=2e-9,
    bit_delay=5e-9,
    bit_levels=None,
    node_shapes=None,
    read_bumps=None,
    reference_bumps=None,
    stage3_shapes=None,
    extra_times=(),
    clock_stop=None,
    skip_precharge=(),
    skip_rows=(),
):
    """Build a read with exact edges.

    strobe_delay places each strobe after its launching clock edge, bit_delay
    places the latch output after the strobe, bit_levels overrides a bit's
    output volts as {(row, column): volts}, node_shapes replaces a node as
    {name: function of time}. PRE rises with EN, falls 200 ns before each
    strobe and rises again 200 ns after it, except after row 15 and in the
    rows of skip_precharge, where it stays high. ROW[r] rises as PRE falls
    before the strobe of row r, and falls 100 ns after it, except in the rows
    of skip_rows. READ follows VMIDL (0.38 V)
    and moves 20 mV toward the key bit from 10 ns after PRE falls until the
    next PRE rise. read_bumps and reference_bumps add (start, stop, volts)
    plateaus to READ and VMIDL as {column: [...]}, and stage3_shapes replaces
    V3 as {(row, column): function of time}, which otherwise sits 0.2 V from
    VMID on the side of the key bit.
    """
    key = known_key() if key is None else key
    bit_levels = bit_levels or {}
    node_shapes = node_shapes or {}
    read_bumps = read_bumps or {}
    reference_bumps = reference_bumps or {}
    stage3_shapes = stage3_shapes or {}
    strobes = strobe_times(strobe_count)
    values = np.array(key).reshape(16, 16)

    # Align clock edges so that each strobe follows one by strobe_delay
    phase = (FIRST_STROBE - strobe_delay) % PERIOD
    last_clock = STOP if clock_stop is None else clock_stop
    clock_rises = np.arange(phase, last_clock - PERIOD / 2, PERIOD)
    clock_steps = []
    for rise in clock_rises:
        clock_steps += [(rise, VDDD), (rise + PERIOD / 2, 0.0)]

    # Build the time grid from 2.5 ns steps and every ramp end
    corners = [EN_RISE, EN_FALL, *strobes, *(strobes + 60e-9), *(strobes - PRE_LEAD), *(strobes + PRE_LEAD)]
    corners += [*(strobes - ROW_LEAD), *(strobes + ROW_HOLD), *(strobes - PRE_LEAD + 10e-9)]
    corners += [rise for rise in clock_rises] + [rise + PERIOD / 2 for rise in clock_rises]
    corners += list(strobes + bit_delay)
    edge_points = [point + offset for point in corners for offset in (-EDGE / 2, EDGE / 2)]
    bump_points = [point for bumps in (*read_bumps.values(), *reference_bumps.values()) for start, stop, _ in bumps
                   for point in (start - EDGE, start, stop, stop + EDGE)]
    time = np.unique(np.concatenate([np.arange(0.0, STOP, 2.5e-9), edge_points, bump_points, extra_times, [STOP]]))

    en = ramps(time, 0.0, [(EN_RISE, VDDD), (EN_FALL, 0.0)])
    clk = ramps(time, 0.0, clock_steps)
    strobe = ramps(time, 0.0, [step for edge in strobes for step in ((edge, VDDD), (edge + 60e-9, 0.0))])

    # Hold PRE high through the wait, then pulse it low around each strobe
    pre_steps = [(EN_RISE, VDDD)]
    for row, edge in enumerate(strobes[:16]):
        if row not in skip_precharge:
            pre_steps.append((edge - PRE_LEAD, 0.0))
        if row < 15:
            pre_steps.append((edge + PRE_LEAD, VDDD))
    pre = ramps(time, 0.0, pre_steps)

    # Select each row from its PRE fall until after its capture
    rows = []
    for row in range(16):
        edge = strobe_times()[row]
        steps = [] if row in skip_rows else [(edge - ROW_LEAD, VDDD), (edge + ROW_HOLD, 0.0)]
        rows.append(ramps(time, 0.0, steps))

    # Hold each row's bit until the next strobe
    bits = []
    for column in range(16):
        steps = []
        for row, edge in enumerate(strobes[:16]):
            level = bit_levels.get((row, column), VDDD * key[16 * row + column])
            steps.append((edge + bit_delay, level))
        bits.append(ramps(time, 0.0, steps))

    # Let READ leave VMIDL toward each row's bit
    vmid = LEVELS["vmid"]
    read_lines, references = [], []
    for column in range(16):
        line = np.full(time.shape, vmid)
        for row, edge in enumerate(strobe_times()):
            toward = READ_SWING if values[row, column] else -READ_SWING
            line += plateau(time, edge - PRE_LEAD + 10e-9, edge + PRE_LEAD - EDGE, toward)
        line += sum(plateau(time, start, stop, volts) for start, stop, volts in read_bumps.get(column, []))
        reference = vmid + sum(plateau(time, start, stop, volts)
                               for start, stop, volts in reference_bumps.get(column, []))
        read_lines.append(line)
        references.append(np.broadcast_to(reference, time.shape))

    stage3 = np.empty((16, 16, time.size))
    for row in range(16):
        for column in range(16):
            shape = stage3_shapes.get((row, column))
            level = vmid + (STAGE3_SWING if values[row, column] else -STAGE3_SWING)
            stage3[row, column] = shape(time) if shape else level

    nodes = {}
    for name, level in LEVELS.items():
        shape = node_shapes.get(name)
        nodes[name] = shape(time) if shape else np.full(time.shape, level)
    return Read(time=time, en=en, clk=clk, strobe=strobe, pre=pre, rows=rows, bits=bits, read_lines=read_lines,
                references=references, stage3=stage3, nodes=nodes, vddd=VDDD)


def test_clean_read():
    print("clean read: 16 settled rows, full-rail bits")
    key = known_key()
    figures = measure.evaluate(synthetic_read(key))
    assert figures.valid_bits == 256
    assert figures.key == key
    assert figures.ones_fraction == sum(key) / 256
    assert figures.wake_found
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)
    assert figures.en_rise == pytest.approx(EN_RISE, abs=1e-15)
    assert figures.en_fall == pytest.approx(EN_FALL, abs=1e-15)
    np.testing.assert_allclose(figures.strobes, strobe_times(), rtol=0, atol=1e-15)
    np.testing.assert_allclose(figures.captures, strobe_times() + 98e-9, rtol=0, atol=1e-15)
    print(f"  valid_bits {figures.valid_bits}, wake_us {figures.wake_us:.6f}, ones {figures.ones_fraction}")


def test_key_follows_capture_edge_not_strobe():
    print("slow latch: bits settle 40 ns after the strobe")
    key = known_key()
    figures = measure.evaluate(synthetic_read(key, bit_delay=40e-9))
    assert figures.key == key
    assert figures.valid_bits == 256


def test_clock_edge_within_guard_is_skipped():
    print("clock edge 8 ns after the strobe is not the capture edge")
    key = known_key()
    figures = measure.evaluate(synthetic_read(key, strobe_delay=-8e-9, bit_delay=20e-9))
    np.testing.assert_allclose(figures.captures, strobe_times() + 108e-9, rtol=0, atol=1e-15)
    assert figures.key == key
    assert figures.valid_bits == 256


def test_kicks_leave_all_bits_valid():
    print("0.5% kick after every strobe on every node, 40 mV VVDD dip in every row")
    strobes = strobe_times()
    kicks = [(edge + 1e-9, edge + 5e-9, edge + 40e-9, 0.005) for edge in strobes]
    dips = [(edge - 200e-9, edge - 190e-9, edge - 60e-9, -0.040) for edge in strobes]
    extra = [point for peak in kicks + dips for point in peak[:3]]

    def kicked(name):
        level = LEVELS[name]
        if name.startswith("vvdd"):
            return lambda time: level * (1 + triangles(time, kicks)) + triangles(time, dips)
        return lambda time: level * (1 + triangles(time, kicks))

    read = synthetic_read(node_shapes={name: kicked(name) for name in LEVELS}, extra_times=extra)
    assert np.max(np.abs(read.nodes["vvdd3"] - 0.45)) == pytest.approx(0.040, abs=1e-12)
    assert np.max(read.nodes["vmid"]) == pytest.approx(0.38 * 1.005, abs=1e-12)
    figures = measure.evaluate(read)
    assert figures.valid_bits == 256
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)
    print(f"  valid_bits {figures.valid_bits}")


def test_kick_after_strobe_is_not_sampled():
    print("3% VBIAS kick just after row 4's strobe")
    edge = strobe_times()[4]
    kick = [(edge + 1e-9, edge + 5e-9, edge + 50e-9, 0.03)]
    read = synthetic_read(
        node_shapes={"vbias": lambda time: 0.95 * (1 + triangles(time, kick))},
        extra_times=[point for point in kick[0][:3]],
    )
    assert measure.evaluate(read).valid_bits == 256


def test_dip_at_sample_time_invalidates_its_row():
    print("VVDD5 dip still present 10 ns before row 9's strobe")
    edge = strobe_times()[9]
    dip = [(edge - 200e-9, edge - 190e-9, edge + 20e-9, -0.040)]
    read = synthetic_read(
        node_shapes={"vvdd5": lambda time: 0.45 + triangles(time, dip)},
        extra_times=[point for point in dip[0][:3]],
    )
    figures = measure.evaluate(read)
    assert list(np.nonzero(~figures.settled)[0]) == [9]
    assert figures.valid_bits == 240
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)


def test_slow_settling_invalidates_first_rows():
    tau = 1.0e-6
    print(f"VBIAS settles with a {tau * 1e6} us time constant")
    samples = strobe_times() - 10e-9

    # Count rows more than 1% from the median of rows 8 to 15 from the exponential itself
    level = 1 - np.exp(-(samples - EN_RISE) / tau)
    reference = np.median(level[8:])
    excess = np.abs(level - reference) - 0.01 * reference
    k = int(np.count_nonzero(excess > 0))
    assert 1 <= k <= 8
    assert np.min(np.abs(excess)) > 1e-3
    assert list(excess > 0) == [True] * k + [False] * (16 - k)
    print(f"  rows expected unsettled: {k}")

    def vbias(time):
        return 0.95 * (1 - np.exp(-np.clip(time - EN_RISE, 0.0, None) / tau))

    figures = measure.evaluate(synthetic_read(node_shapes={"vbias": vbias}, extra_times=samples))
    assert list(figures.settled) == [False] * k + [True] * (16 - k)
    assert figures.valid_bits == 256 - 16 * k
    assert figures.wake_found
    assert figures.wake_us == pytest.approx((strobe_times()[k] - EN_RISE) * 1e6, abs=1e-9)
    print(f"  valid_bits {figures.valid_bits}, wake_us {figures.wake_us:.6f}")


@pytest.mark.parametrize("sign", [1, -1])
def test_outlier_reference_row_leaves_other_rows_settled(sign):
    print(f"VBIAS {sign * 3}% off in row 15 and {sign * 2}% off in row 3, both 10 ns before the strobe")
    samples = strobe_times() - 10e-9
    steps = [(samples[15], sign * 0.03), (samples[3], sign * 0.02)]

    def vbias(time):
        wave = np.full(time.shape, 0.95)
        for at, fraction in steps:
            wave += plateau(time, at - 5e-9, at + 5e-9, 0.95 * fraction)
        return wave

    extra = [at + offset for at, _ in steps for offset in (-6e-9, -5e-9, 5e-9, 6e-9)]
    figures = measure.evaluate(synthetic_read(node_shapes={"vbias": vbias}, extra_times=extra))
    assert figures.samples["vbias"][15] == pytest.approx(0.95 * (1 + sign * 0.03), abs=1e-12)
    assert list(np.nonzero(~figures.settled)[0]) == [3, 15]
    assert figures.valid_bits == 256 - 32
    print(f"  unsettled rows {list(np.nonzero(~figures.settled)[0])}")


def test_reference_is_rows_8_to_15():
    print("VBP 2% high until row 8's strobe, steady from row 9")
    stop = strobe_times()[8]

    def vbp(time):
        return 1.25 + plateau(time, EN_RISE, stop, 0.025)

    figures = measure.evaluate(synthetic_read(node_shapes={"vbp": vbp}, extra_times=[stop, stop + EDGE]))
    assert list(figures.settled) == [False] * 9 + [True] * 7
    assert figures.valid_bits == 7 * 16
    assert figures.wake_us == pytest.approx((strobe_times()[9] - EN_RISE) * 1e6, abs=1e-9)


@pytest.mark.parametrize("shape", ["steps", "slow"])
def test_disturbed_midpoint_leaves_bits_valid(shape):
    print(f"VMID off its median ({shape}): the rails of the median rule leave every bit valid")
    samples = strobe_times() - 10e-9
    if shape == "steps":
        steps = [(samples[3], 0.05), (samples[12], -0.04), (samples[15], 0.03)]

        def vmid(time):
            return 0.38 + sum(plateau(time, at - 5e-9, at + 5e-9, 0.38 * fraction) for at, fraction in steps)

        extra = [at + offset for at, _ in steps for offset in (-6e-9, -5e-9, 5e-9, 6e-9)]
    else:
        def vmid(time):
            return 0.38 * (1 - np.exp(-np.clip(time - EN_RISE, 0.0, None) / 3e-6))

        extra = []
    read = synthetic_read(node_shapes={"vmid": vmid}, extra_times=extra)
    moved = np.abs(measure.sample(read.time, read.nodes["vmid"], samples) / 0.38 - 1)
    print(f"  VMID off 0.38 V by up to {100 * np.max(moved):.1f}%")
    assert np.max(moved) >= 0.03
    figures = measure.evaluate(read)
    assert "vmid" not in figures.samples
    assert set(figures.samples) == set(measure.RAIL_LABELS)
    assert figures.valid_bits == 256
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)


def read_offset_at_fall(row, column, offset_mv, node):
    """A READ or VMIDL plateau that gives READ - VMIDL of offset_mv at the PRE fall of one row."""
    at = precharge_falls()[row]
    volts = offset_mv * 1e-3 if node == "READ" else -offset_mv * 1e-3
    bumps = {column: [(at - 30e-9, at + 3e-9, volts)]}
    return {"read_bumps": bumps} if node == "READ" else {"reference_bumps": bumps}


@pytest.mark.parametrize(
    "offset_mv, node, valid",
    [(0.9, "READ", True), (-0.9, "READ", True), (1.1, "READ", False), (-1.1, "READ", False),
     (0.9, "VMIDL", True), (-1.1, "VMIDL", False)],
)
def test_read_against_vmidl_as_pre_falls(offset_mv, node, valid):
    print(f"READ - VMIDL {offset_mv:+} mV at row 5's PRE fall, set on {node} of column 4")
    figures = measure.evaluate(synthetic_read(**read_offset_at_fall(5, 4, offset_mv, node)))
    assert figures.precharge_error[5, 4] == pytest.approx(offset_mv * 1e-3, abs=1e-12)
    assert np.count_nonzero(figures.precharge_error) == 1
    assert figures.precharge_error_max_mv == pytest.approx(abs(offset_mv), abs=1e-9)
    assert bool(figures.precharged[5, 4]) is valid
    assert bool(figures.valid[5, 4]) is valid
    assert figures.settled.all()
    assert figures.valid_bits == (256 if valid else 255)
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)


@pytest.mark.parametrize(
    "start, stop, valid",
    [(-40e-9, -3e-9, True), (3e-9, 150e-9, True), (-3e-9, 3e-9, False)],
)
def test_read_against_vmidl_is_sampled_as_pre_falls(start, stop, valid):
    print(f"READ 5 mV off VMIDL from {start * 1e9:+.0f} to {stop * 1e9:+.0f} ns about row 2's PRE fall")
    at = precharge_falls()[2]
    figures = measure.evaluate(synthetic_read(read_bumps={11: [(at + start, at + stop, 0.005)]}))
    np.testing.assert_allclose(figures.precharge_falls, precharge_falls(), rtol=0, atol=1e-15)
    assert bool(figures.valid[2, 11]) is valid
    assert figures.valid_bits == (256 if valid else 255)


def test_read_moves_freely_while_pre_is_low():
    print("READ 20 mV from VMIDL through every evaluation, and VMIDL 6 mV low until the next PRE rise")
    strobes = strobe_times()
    excursions = {column: [(edge - PRE_LEAD + 5e-9, edge + PRE_LEAD - 5e-9, -0.006) for edge in strobes]
                  for column in range(16)}
    key = known_key()
    read = synthetic_read(key, reference_bumps=excursions)
    difference = read.read_lines[6] - read.references[6]
    toward = 0.02 if key[16 * 4 + 6] else -0.02
    assert measure.sample(read.time, difference, strobes[4] - 2e-9) == pytest.approx(toward + 0.006, abs=1e-12)
    figures = measure.evaluate(read)
    np.testing.assert_allclose(figures.precharge_error, 0.0, rtol=0, atol=1e-12)
    assert figures.valid_bits == 256


def test_read_against_vmidl_before_the_strobe():
    print("READ - VMIDL 2 ns before each strobe: 20 mV toward the bit, and a 7 mV dip in row 9, column 1")
    key = known_key()
    edge = strobe_times()[9]
    dip = {1: [(edge - 3e-9, edge - 1.5e-9, -0.007)]}
    figures = measure.evaluate(synthetic_read(key, read_bumps=dip))
    expected = np.where(np.array(key).reshape(16, 16) == 1, 0.02, -0.02)
    expected[9, 1] -= 0.007
    np.testing.assert_allclose(figures.strobe_difference, expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("fraction, settled", [(0.006, True), (-0.006, True), (0.015, False), (-0.015, False)])
def test_vnw_window(fraction, settled):
    print(f"VNW {fraction * 100:+}% off 10 ns before row 4's strobe")
    at = strobe_times()[4] - 10e-9

    def vnw(time):
        return 0.33 + plateau(time, at - 20e-9, at + 5e-9, 0.33 * fraction)

    extra = [at - 21e-9, at - 20e-9, at + 5e-9, at + 6e-9]
    figures = measure.evaluate(synthetic_read(node_shapes={"vnw": vnw}, extra_times=extra))
    assert bool(figures.settled[4]) is settled
    assert figures.valid_bits == (256 if settled else 240)


@pytest.mark.parametrize("label", ["vnw", "vmid", "vvdd9"])
def test_missing_node_raises(label):
    print(f"a read without {label}")
    read = synthetic_read()
    nodes = dict(read.nodes)
    del nodes[label]
    with pytest.raises(MeasureError, match=label):
        dataclasses.replace(read, nodes=nodes)


def test_garbled_node_raises():
    print("a VNW waveform with a NaN and one cut short")
    read = synthetic_read()
    for broken in (np.where(read.time > 5e-6, np.nan, read.nodes["vnw"]), read.nodes["vnw"][:-3]):
        nodes = dict(read.nodes, vnw=broken)
        with pytest.raises(MeasureError, match="vnw"):
            dataclasses.replace(read, nodes=nodes)


def garbled(waves):
    """The same waveforms with a NaN in the last one."""
    waves = np.array(waves, dtype=float)
    waves[-1, ..., 100] = np.nan
    return waves


@pytest.mark.parametrize("field, match", [("read_lines", "READ"), ("references", "VMIDL"), ("rows", "ROW"),
                                          ("stage3", "stage-3")])
def test_missing_or_garbled_read_path_raises(field, match):
    print(f"{field}: one waveform short, one cut short and one with a NaN")
    read = synthetic_read()
    waves = getattr(read, field)
    for broken in (waves[:-1], waves[..., :-3], garbled(waves)):
        with pytest.raises(MeasureError, match=match):
            dataclasses.replace(read, **{field: broken})


def test_missing_row_rise_raises():
    print("ROW7 never rises")
    with pytest.raises(MeasureError, match="ROW7"):
        measure.evaluate(synthetic_read(skip_rows=(7,)))


def test_missing_precharge_fall_raises():
    print("PRE stays high through row 6")
    with pytest.raises(MeasureError, match="row 6"):
        measure.evaluate(synthetic_read(skip_precharge=(6,)))


@pytest.mark.parametrize(
    "fraction, valid, value",
    [(0.5, False, 0), (0.85, False, 1), (0.95, True, 1), (0.15, False, 0), (0.05, True, 0)],
)
def test_rail_rule(fraction, valid, value):
    print(f"bit 2/3 at {fraction} of vddd at its capture edge")
    figures = measure.evaluate(synthetic_read(bit_levels={(2, 3): fraction * VDDD}))
    assert bool(figures.valid[2, 3]) is valid
    assert figures.values[2, 3] == value
    assert figures.valid_bits == (256 if valid else 255)
    assert figures.wake_us == pytest.approx(3.4, abs=1e-9)


def test_stage1_offset_referral():
    print("offset (VM1 - V2) / (1 + A) with A = 9, in both signs")
    vm1 = np.full((16, 16), 0.380)
    v2 = np.full((16, 16), 0.380)
    v2[2, 7] = 0.370
    v2[11, 0] = 0.395
    offsets = measure.stage1_offsets(vm1, v2, 9.0)
    assert offsets[2, 7] == pytest.approx(1.0e-3, abs=1e-15)
    assert offsets[11, 0] == pytest.approx(-1.5e-3, abs=1e-15)
    assert np.count_nonzero(offsets) == 2
    for gain in (0.0, -9.0, math.nan, True):
        with pytest.raises(MeasureError, match="gain"):
            measure.stage1_offsets(vm1, v2, gain)
    with pytest.raises(MeasureError, match="V2"):
        measure.stage1_offsets(vm1, v2[:15], 9.0)
    with pytest.raises(MeasureError, match="VM1"):
        measure.stage1_offsets(np.where(vm1 > 0, math.nan, vm1), v2, 9.0)


def test_marginal_bound():
    print("noise 0.3 mV: cells at +-0.8 and +-0.89 mV are marginal, +-0.91 and +-1.0 mV are not")
    offsets = np.zeros((16, 16))
    cases = {(0, 0): 0.8e-3, (0, 1): -0.8e-3, (0, 2): 0.89e-3, (0, 3): -0.89e-3,
             (1, 0): 0.91e-3, (1, 1): -0.91e-3, (1, 2): 1.0e-3, (1, 3): -1.0e-3}
    for cell, offset in cases.items():
        offsets[cell] = offset
    offsets[offsets == 0] = 5e-3
    marginal = measure.marginal_cells(offsets, 0.3e-3)
    assert sorted(zip(*np.nonzero(marginal))) == [(0, 0), (0, 1), (0, 2), (0, 3)]
    for noise in (0.0, -0.3e-3, math.nan, None):
        with pytest.raises(MeasureError, match="noise"):
            measure.marginal_cells(offsets, noise)


def test_operating_point_rule():
    print("a cell 11 mV above VMID read as 0 is invalid unless it is marginal")
    key = known_key()
    key[16 * 0 + 5] = 0
    key[16 * 9 + 2] = 0
    vmid = 0.38
    values = np.array(key).reshape(16, 16)

    # Give every cell an offset of 5 mV in the direction of its bit
    gain, noise = 9.0, 0.3e-3
    offsets = np.where(values == 1, 5e-3, -5e-3)
    stage3 = vmid + np.where(values == 1, 0.2, -0.2)
    offsets[0, 5], stage3[0, 5] = 1.0e-3, vmid + 0.011
    offsets[9, 2], stage3[9, 2] = 0.5e-3, vmid + 0.2
    vm1 = np.full((16, 16), 0.38)
    v2 = vm1 - (1 + gain) * offsets
    marginal = measure.marginal_cells(measure.stage1_offsets(vm1, v2, gain), noise)
    assert sorted(zip(*np.nonzero(marginal))) == [(9, 2)]

    figures = measure.evaluate(synthetic_read(key), op_stage3=stage3, op_vmid=vmid, marginal=marginal)
    assert not figures.valid[0, 5]
    assert figures.valid[9, 2]
    assert figures.valid_bits == 255
    assert figures.wake_us == pytest.approx((strobe_times()[1] - EN_RISE) * 1e6, abs=1e-9)

    # Flip the sign of every operating point: only the marginal cell stays valid
    flipped = measure.evaluate(synthetic_read(key), op_stage3=2 * vmid - stage3, op_vmid=vmid, marginal=marginal)
    assert list(zip(*np.nonzero(flipped.valid))) == [(0, 5), (9, 2)]

    with pytest.raises(MeasureError):
        measure.evaluate(synthetic_read(key), op_stage3=stage3, op_vmid=vmid)
    with pytest.raises(MeasureError):
        measure.evaluate(synthetic_read(key), op_vmid=vmid, marginal=marginal)
    with pytest.raises(MeasureError):
        measure.evaluate(synthetic_read(key), op_stage3=stage3[:8], op_vmid=vmid, marginal=marginal)
    with pytest.raises(MeasureError):
        measure.evaluate(synthetic_read(key), op_stage3=stage3, op_vmid=vmid, marginal=marginal.astype(int))


# Cells for the stage-3 referral: gain 9, noise 0.3 mV, VMID 0.22 V, VVDD 0.45 V
GAIN = 9.0
NOISE = 0.3e-3
MID = 0.22
RAIL = 0.45


def referral_case(cells, vvdd=None):
    """Operating point with cells given as {(row, column): (stage-1 offset, V3)}, every other cell decided."""
    vm1 = np.full((16, 16), MID)
    offsets = np.full((16, 16), 5e-3)
    v3 = np.full((16, 16), 0.43)
    for cell, (offset, stage3) in cells.items():
        offsets[cell], v3[cell] = offset, stage3
    vvdd = np.full(16, RAIL) if vvdd is None else vvdd
    return vm1, vm1 - (1 + GAIN) * offsets, v3, vvdd


def test_stage3_trip_point_cancels_the_offset():
    print("stage-1 offset 1.2 mV (4 sigma) against a stage-3 trip point: V3 in the linear range decides")
    cells = {
        (0, 0): (1.2e-3, MID + 0.8e-3 * GAIN**2),
        (0, 1): (1.2e-3, MID + 1.0e-3 * GAIN**2),
        (0, 2): (-1.2e-3, MID - 0.8e-3 * GAIN**2),
        (0, 3): (-1.2e-3, MID - 1.0e-3 * GAIN**2),
        (1, 0): (1.2e-3, 0.02),
        (1, 1): (-1.2e-3, 0.44),
        (1, 2): (0.8e-3, 0.02),
        (1, 3): (-0.8e-3, 0.44),
    }
    vm1, v2, v3, vvdd = referral_case(cells)
    margins = measure.cell_margins(vm1, v2, v3, MID, vvdd, GAIN)
    for cell, expected in {(0, 0): 0.8e-3, (0, 1): 1.0e-3, (0, 2): -0.8e-3, (0, 3): -1.0e-3,
                           (1, 0): 1.2e-3, (1, 1): -1.2e-3, (1, 2): 0.8e-3, (1, 3): -0.8e-3}.items():
        print(f"  cell {cell}: margin {margins[cell] * 1e3:+.4f} mV")
        assert margins[cell] == pytest.approx(expected, abs=1e-12)
    marginal = measure.marginal_cells(margins, NOISE)
    assert sorted(zip(*np.nonzero(marginal))) == [(0, 0), (0, 2), (1, 2), (1, 3)]


def test_stage3_linear_range():
    print("V3 at 9% and 11% of VVDD from either rail, on 0.45 V and in column 9 on 0.30 V")
    vvdd = np.full(16, RAIL)
    vvdd[9] = 0.30
    cells = {
        (0, 0): (0.5e-3, 0.11 * RAIL),
        (0, 1): (0.5e-3, 0.09 * RAIL),
        (0, 2): (-0.5e-3, 0.89 * RAIL),
        (0, 3): (-0.5e-3, 0.91 * RAIL),
        (2, 9): (0.5e-3, 0.09 * RAIL),
    }
    vm1, v2, v3, vvdd = referral_case(cells, vvdd)
    linear = measure.stage3_linear(v3, vvdd)
    assert sorted(zip(*np.nonzero(linear))) == [(0, 0), (0, 2), (2, 9)]
    margins = measure.cell_margins(vm1, v2, v3, MID, vvdd, GAIN)
    assert margins[0, 0] == pytest.approx((0.11 * RAIL - MID) / GAIN**2, abs=1e-12)
    assert margins[0, 1] == pytest.approx(0.5e-3, abs=1e-12)
    assert margins[2, 9] == pytest.approx((0.09 * RAIL - MID) / GAIN**2, abs=1e-12)
    marginal = measure.marginal_cells(margins, NOISE)
    assert sorted(zip(*np.nonzero(marginal))) == [(0, 1), (0, 3)]


def test_cell_margins_refuse_bad_inputs():
    print("a NaN V3, a short VVDD, a NaN VMID and a zero gain fail")
    vm1, v2, v3, vvdd = referral_case({})
    with pytest.raises(MeasureError, match="V3"):
        measure.cell_margins(vm1, v2, np.where(v3 > 0, math.nan, v3), MID, vvdd, GAIN)
    with pytest.raises(MeasureError, match="V3"):
        measure.cell_margins(vm1, v2, v3[:, :15], MID, vvdd, GAIN)
    with pytest.raises(MeasureError, match="VVDD"):
        measure.cell_margins(vm1, v2, v3, MID, vvdd[:15], GAIN)
    with pytest.raises(MeasureError, match="VMID"):
        measure.cell_margins(vm1, v2, v3, math.nan, vvdd, GAIN)
    with pytest.raises(MeasureError, match="gain"):
        measure.cell_margins(vm1, v2, v3, MID, vvdd, 0.0)
    with pytest.raises(MeasureError, match="V2"):
        measure.cell_margins(vm1, v2[:8], v3, MID, vvdd, GAIN)


def misread_case(first, second):
    """A read with cells 2/3 and 9/12 against their operating point, and a marginal cell 5/5 too.

    first and second set READ - VMIDL (mV) at the PRE fall of the two cells.
    Cell 2/3 leaves its read side 5 ns before its row rises, cell 9/12 15 ns
    before, so only 9/12 had settled 10 ns before.
    """
    key = known_key()
    values = np.array(key).reshape(16, 16)
    vmid = LEVELS["vmid"]
    op_stage3 = vmid + np.where(values == 1, STAGE3_SWING, -STAGE3_SWING)
    for cell in ((2, 3), (9, 12), (5, 5)):
        op_stage3[cell] = 2 * vmid - op_stage3[cell]
    marginal = np.zeros((16, 16), dtype=bool)
    marginal[5, 5] = True

    def leaving(cell, lead):
        at = row_rises()[cell[0]] - lead
        return lambda time: np.where(time < at, 2 * vmid - op_stage3[cell], op_stage3[cell])

    shapes = {(2, 3): leaving((2, 3), 5e-9), (9, 12): leaving((9, 12), 15e-9)}
    bumps = {column: [(precharge_falls()[row] - 30e-9, precharge_falls()[row] + 3e-9, volts * 1e-3)]
             for (row, column), volts in (((2, 3), first), ((9, 12), second))}
    extra = [row_rises()[row] - lead + offset for row, lead in ((2, 5e-9), (9, 15e-9)) for offset in (-1e-12, 0.0)]
    read = synthetic_read(key, stage3_shapes=shapes, read_bumps=bumps, extra_times=extra)
    return key, measure.evaluate(read, op_stage3=op_stage3, op_vmid=vmid, marginal=marginal)


def test_misreads_are_traced():
    print("two decided cells read against their operating point, one of them unsettled as its row rose")
    key, figures = misread_case(0.4, -0.7)
    np.testing.assert_allclose(figures.row_rises, row_rises(), rtol=0, atol=1e-15)
    misreads = measure.misreads(figures)
    for misread in misreads:
        print(f"  {misread}")
    assert [(misread.row, misread.column, misread.settled) for misread in misreads] == \
        [(2, 3, False), (9, 12, True)]
    assert misreads[0].precharge_mv == pytest.approx(0.4, abs=1e-9)
    assert misreads[1].precharge_mv == pytest.approx(-0.7, abs=1e-9)
    assert misreads[0].strobe_mv == pytest.approx(20.0 if key[16 * 2 + 3] else -20.0, abs=1e-9)
    assert misreads[1].strobe_mv == pytest.approx(20.0 if key[16 * 9 + 12] else -20.0, abs=1e-9)
    assert figures.valid_bits == 254
    assert not figures.valid[2, 3] and not figures.valid[9, 12] and figures.valid[5, 5]


@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4), (0.7, -0.4)])
def test_worst_precharge_error(first, second):
    print(f"READ - VMIDL of {first:+} and {second:+} mV at two PRE falls: the worst is 0.7 mV")
    _, figures = misread_case(first, second)
    assert figures.precharge_error_max_mv == pytest.approx(0.7, abs=1e-9)
    assert figures.valid_bits == 254


def test_settling_needs_the_operating_point():
    print("with no operating point every cell counts as settled and nothing is a misread")
    figures = measure.evaluate(synthetic_read())
    assert figures.cell_settled.all()
    assert measure.misreads(figures) == []


def bump_shapes(bumps):
    """Node shapes that add (start, stop, volts) plateaus to the given nodes."""
    def shape(name):
        return lambda time: LEVELS[name] + sum(plateau(time, start, stop, volts) for start, stop, volts in bumps[name])
    return {name: shape(name) for name in bumps}


@pytest.mark.parametrize("order", ["column 3 first", "column 12 first"])
def test_forward_bias_maximum(order):
    print(f"VVDD bumps of 30 and 50 mV in two columns, {order}, and a 35 mV VNW dip between them")
    first, second = (3, 12) if order == "column 3 first" else (12, 3)
    bumps = {
        f"vvdd{first}": [(1.0e-6, 1.1e-6, 0.030)],
        f"vvdd{second}": [(2.0e-6, 2.1e-6, 0.050)],
        "vnw": [(1.5e-6, 1.6e-6, -0.035)],
    }
    extra = [point for entries in bumps.values() for start, stop, _ in entries
             for point in (start - EDGE, start, stop, stop + EDGE)]
    figures = measure.evaluate(synthetic_read(node_shapes=bump_shapes(bumps), extra_times=extra))

    # 450 + 50 - 330 mV, not the 450 + 50 - 295 mV of the two extremes at different times
    assert figures.forward_bias_max_mv == pytest.approx(170.0, abs=1e-9)
    assert figures.valid_bits == 256


def test_forward_bias_window():
    print("VNW pulled to VSS after EN falls and a VVDD spike before EN rises are ignored")
    bumps = {"vnw": [(EN_FALL + 20e-9, STOP, -0.33)], "vvdd7": [(0.1e-6, 0.2e-6, 0.2)]}
    extra = [point for entries in bumps.values() for start, stop, _ in entries
             for point in (start - EDGE, start, stop, stop + EDGE)]
    read = synthetic_read(node_shapes=bump_shapes(bumps), extra_times=extra)
    figures = measure.evaluate(read)
    assert figures.forward_bias_max_mv == pytest.approx(120.0, abs=1e-9)

    # Open the window past EN's fall, and the grounded well shows
    vvdd = [read.nodes[f"vvdd{column}"] for column in range(16)]
    late = measure.forward_bias_max_mv(read.time, vvdd, read.nodes["vnw"], EN_RISE, EN_FALL + 1e-6)
    assert late == pytest.approx(450.0, abs=1e-9)
    with pytest.raises(MeasureError, match="columns"):
        measure.forward_bias_max_mv(read.time, vvdd[:15], read.nodes["vnw"], EN_RISE, EN_FALL)
    with pytest.raises(MeasureError, match="window"):
        measure.forward_bias_max_mv(read.time, vvdd, read.nodes["vnw"], EN_RISE, STOP + 1e-6)
    with pytest.raises(MeasureError, match="VNW"):
        measure.forward_bias_max_mv(read.time, vvdd, read.nodes["vnw"][:-1], EN_RISE, EN_FALL)


def test_no_valid_row_reports_late_wake():
    print("every bit at mid-rail: no valid row")
    levels = {(row, column): VDDD / 2 for row in range(16) for column in range(16)}
    figures = measure.evaluate(synthetic_read(bit_levels=levels))
    assert figures.valid_bits == 0
    assert not figures.wake_found
    expected = (strobe_times()[15] + ROW_PERIOD - EN_RISE) * 1e6
    assert figures.wake_us == pytest.approx(expected, abs=1e-9)
    print(f"  wake_us {figures.wake_us:.6f} flagged")


@pytest.mark.parametrize("count", [15, 17])
def test_strobe_count_must_be_16(count):
    print(f"{count} strobes")
    with pytest.raises(MeasureError, match="strobe"):
        measure.evaluate(synthetic_read(strobe_count=count))


def test_missing_clock_edge_raises():
    print("clock stops before the last capture edge")
    with pytest.raises(MeasureError, match="clock edge"):
        measure.evaluate(synthetic_read(clock_stop=FIRST_STROBE + 12 * ROW_PERIOD))


def test_missing_enable_fall_raises():
    print("en never falls")
    read = synthetic_read()
    read.en = np.where(read.time > EN_RISE + EDGE, VDDD, read.en)
    with pytest.raises(MeasureError, match="falls"):
        measure.evaluate(read)


def vector_names():
    """Vector names of a synthetic read, as Read.from_waveforms takes them."""
    return {
        "nodes": {name: f"v({name})" for name in LEVELS},
        "read_lines": [f"v(read{column})" for column in range(16)],
        "references": [f"v(vmidl{column})" for column in range(16)],
        "stage3": [[f"v(v3_{row}_{column})" for column in range(16)] for row in range(16)],
    }


def waves_of(read, names):
    """The read's waveforms under the given vector names, as read_wrdata returns them."""
    waves = {"time": read.time, "v(en)": read.en, "v(clk)": read.clk, "v(strobe)": read.strobe, "v(pre)": read.pre}
    waves.update({f"v(row{row})": wave for row, wave in enumerate(read.rows)})
    waves.update({f"v(bit{column})": wave for column, wave in enumerate(read.bits)})
    waves.update({name: read.nodes[label] for label, name in names["nodes"].items()})
    waves.update({name: wave for name, wave in zip(names["read_lines"], read.read_lines)})
    waves.update({name: wave for name, wave in zip(names["references"], read.references)})
    for row in range(16):
        waves.update({name: wave for name, wave in zip(names["stage3"][row], read.stage3[row])})
    return waves


def test_read_from_waveforms_names_missing_vector():
    print("Read.from_waveforms with a missing vector")
    read = synthetic_read()
    names = vector_names()
    waves = waves_of(read, names)
    built = Read.from_waveforms(waves, VDDD, **names)
    assert measure.evaluate(built).valid_bits == 256
    np.testing.assert_array_equal(built.stage3[4, 9], read.stage3[4, 9])
    np.testing.assert_array_equal(built.references[13], read.references[13])
    for name in ("v(bit7)", "v(pre)", "v(row3)", "v(read5)", "v(vmidl0)", "v(v3_15_2)", "v(vmid)"):
        partial = dict(waves)
        del partial[name]
        with pytest.raises(MeasureError, match=re.escape(name)):
            Read.from_waveforms(partial, VDDD, **names)


def test_read_from_waveforms_counts_the_names():
    print("Read.from_waveforms with a READ line and a row of stage-3 outputs left unnamed")
    read = synthetic_read()
    names = vector_names()
    waves = waves_of(read, names)
    with pytest.raises(MeasureError, match="15 READ lines"):
        Read.from_waveforms(waves, VDDD, **dict(names, read_lines=names["read_lines"][:15]))
    with pytest.raises(MeasureError, match="15 rows"):
        Read.from_waveforms(waves, VDDD, **dict(names, stage3=names["stage3"][1:]))
    with pytest.raises(MeasureError, match="row 4"):
        Read.from_waveforms(waves, VDDD, **dict(names, stage3=[*names["stage3"][:4], names["stage3"][4][:15],
                                                              *names["stage3"][5:]]))


def test_crossing_and_sample_interpolate():
    print("crossing of a ramp and samples between points")
    time = np.array([0.0, 1.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.crossings(time, wave, 0.5) == pytest.approx([1.5])
    assert measure.crossings(time, wave, 0.5, rising=False).size == 0
    assert measure.sample(time, wave, [2.0, 2.5]) == pytest.approx([1.0, 1.5])
    with pytest.raises(MeasureError):
        measure.sample(time, wave, [4.5])


def test_key_hex_order():
    print("key_hex puts key[255] first")
    key = [0] * 256
    key[255] = 1
    assert measure.key_hex(key) == "8" + "0" * 63
    key = [0] * 256
    key[0] = 1
    key[5] = 1
    assert measure.key_hex(key) == "0" * 62 + "21"
    key = known_key()
    assert measure.key_from_hex(measure.key_hex(key)) == key
    with pytest.raises(MeasureError):
        measure.key_from_hex("0" * 63)
    with pytest.raises(MeasureError):
        measure.key_from_hex("g" * 64)


def test_flipped_bits():
    print("flipped_bits counts differing positions in either order")
    first = known_key()
    second = list(first)
    for index in (0, 17, 100, 255):
        second[index] = 1 - second[index]
    assert measure.flipped_bits(first, second) == 4
    assert measure.flipped_bits(second, first) == 4
    assert measure.flipped_bits(first, first) == 0
    with pytest.raises(MeasureError):
        measure.flipped_bits(first[:255], second)
    with pytest.raises(MeasureError):
        measure.flipped_bits(first, second + [0])
    with pytest.raises(MeasureError):
        measure.flipped_bits([2] * 256, second)


def current_case(seed=3):
    """Non-uniform grid with steps of the supply current at the en edges."""
    generator = np.random.default_rng(seed)
    idle_start = EN_FALL + 1e-6
    idle_stop = EN_FALL + 2e-6

    def points(start, stop, count):
        return np.sort(generator.uniform(start, stop, count))

    # Crowd the grid into the first half of the idle window
    parts = [
        points(0.0, EN_RISE, 40), [EN_RISE, EN_RISE],
        points(EN_RISE, EN_FALL, 900), [EN_FALL, EN_FALL],
        points(EN_FALL, idle_start, 50), [idle_start, idle_start],
        points(idle_start, idle_start + 0.5e-6, 400), points(idle_start + 0.5e-6, idle_stop, 20),
        [idle_stop, idle_stop], points(idle_stop, STOP, 30), [STOP],
    ]
    time = np.concatenate(parts)
    en = ramps(time, 0.0, [(EN_RISE, VDDD), (EN_FALL, 0.0)])

    # Set -50 nA before en, -5 uA active, -500 nA decay, a -40 to -60 nA ramp, -1 uA after
    current = np.full(time.shape, -50e-9)
    index = np.arange(time.size)
    rise_second = np.nonzero(time == EN_RISE)[0][1]
    fall_first, fall_second = np.nonzero(time == EN_FALL)[0]
    idle_first, idle_second = np.nonzero(time == idle_start)[0]
    stop_first, stop_second = np.nonzero(time == idle_stop)[0]
    current[(index >= rise_second) & (index <= fall_first)] = -5e-6
    current[(index >= fall_second) & (index <= idle_first)] = -500e-9
    ramp = (index >= idle_second) & (index <= stop_first)
    current[ramp] = -40e-9 - 20e-9 * (time[ramp] - idle_start) / 1e-6
    current[index >= stop_second] = -1e-6
    return time, en, current


def test_supply_currents():
    print("supply current -5 uA active and 50 nA mean idle on a non-uniform grid")
    time, en, current = current_case()
    rise, fall = measure.enable_edges(time, en, VDDD)
    assert rise == pytest.approx(EN_RISE, abs=1e-15)
    assert fall == pytest.approx(EN_FALL, abs=1e-15)
    active = measure.active_current_ua(time, current, rise, fall)
    idle = measure.idle_current_na(time, current, fall)
    print(f"  active {active:.9f} uA, idle {idle:.9f} nA")
    assert active == pytest.approx(5.0, rel=1e-9)
    assert idle == pytest.approx(50.0, rel=1e-6)


def test_displacement_spikes_are_not_rectified():
    print("a +-2.5 mA edge spike pair leaves the active current at 5 uA")
    time, en, current = current_case()

    # Insert a charge-neutral spike pair where the active current is flat
    spike = np.linspace(5e-6, 5.002e-6, 41)
    pulse = np.concatenate(([0.0], np.full(19, -2.5e-3), [0.0], np.full(19, 2.5e-3), [0.0]))
    order = np.argsort(np.concatenate((time, spike)), kind="stable")
    time = np.concatenate((time, spike))[order]
    en = np.concatenate((en, np.full(spike.size, VDDD)))[order]
    current = np.concatenate((current, -5e-6 + pulse))[order]

    rise, fall = measure.enable_edges(time, en, VDDD)
    active = measure.active_current_ua(time, current, rise, fall)
    print(f"  active {active:.6f} uA")
    assert active == pytest.approx(5.0, rel=1e-6)


def test_idle_window_past_end_raises():
    print("waveform ends 1.5 us after en falls")
    time, en, current = current_case()
    keep = time <= EN_FALL + 1.5e-6
    with pytest.raises(MeasureError, match="window"):
        measure.idle_current_na(time[keep], current[keep], EN_FALL)


def test_block_current():
    print("16 header currents of 0.125 uA sum to 2.0 uA, and a block drawn backwards reads negative")
    time, en, _ = current_case()
    headers = [np.where((time >= EN_RISE) & (time <= EN_FALL), 0.125e-6, 1e-12) for _ in range(16)]
    assert measure.block_current_ua(time, headers, EN_RISE, EN_FALL) == pytest.approx(2.0, rel=1e-9)
    negative = [-wave for wave in headers]
    assert measure.block_current_ua(time, negative, EN_RISE, EN_FALL) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(MeasureError, match="no current"):
        measure.block_current_ua(time, [], EN_RISE, EN_FALL)
    with pytest.raises(MeasureError, match="current 3"):
        measure.block_current_ua(time, [*headers[:3], headers[3][:-1]], EN_RISE, EN_FALL)


def test_fingerprint_compare():
    print("fingerprint in mV with VNW and VPW, and comparison within 0.1 mV")
    first = measure.fingerprint(0.2101, 0.2205, 0.1999, 0.4512, 0.3307, 0.3625)
    assert first == pytest.approx({"vm1_r0_c0": 210.1, "vm1_r7_c7": 220.5, "vm1_r15_c15": 199.9,
                                   "vvdd_c0": 451.2, "vnw": 330.7, "vpw": 362.5})
    close = dict(first, vm1_r7_c7=first["vm1_r7_c7"] + 0.08)
    far = dict(first, vvdd_c0=first["vvdd_c0"] - 0.25)
    well = dict(first, vnw=first["vnw"] + 0.15)
    body = dict(first, vpw=first["vpw"] - 0.12)
    worst, passed = measure.compare(first, body)
    assert worst == pytest.approx(0.12) and not passed
    worst, passed = measure.compare(first, close)
    assert worst == pytest.approx(0.08) and passed
    worst, passed = measure.compare(first, far)
    assert worst == pytest.approx(0.25) and not passed
    worst, passed = measure.compare(well, first)
    assert worst == pytest.approx(0.15) and not passed
    worst, passed = measure.compare(far, first, tolerance_mv=0.3)
    assert passed
    for name in ("vvdd_c0", "vnw", "vpw"):
        partial = dict(first)
        del partial[name]
        with pytest.raises(MeasureError):
            measure.compare(first, partial)
        with pytest.raises(MeasureError):
            measure.compare(partial, first)
    with pytest.raises(MeasureError):
        measure.fingerprint(0.2, math.nan, 0.2, 0.45, 0.33, 0.36)
    with pytest.raises(MeasureError):
        measure.fingerprint(0.2, 0.2, 0.2, 0.45, 0.33, math.inf)


@pytest.mark.parametrize(
    "error_mv, reads_one, is_marginal, precharged",
    [(3.0, True, False, True), (-1.1, True, False, False), (-0.9, True, False, True),
     (-3.0, False, False, True), (1.1, False, False, False), (0.9, False, False, True),
     (3.0, True, True, False), (-0.9, False, True, True)],
)
def test_precharge_judged_against_the_cell(error_mv, reads_one, is_marginal, precharged):
    print(f"READ - VMIDL {error_mv:+} mV at PRE fall, cell reads {int(reads_one)}, marginal {is_marginal}")
    error = np.zeros((measure.ROWS, measure.COLUMNS))
    error[9, 2] = error_mv * 1e-3
    stage3 = np.full((measure.ROWS, measure.COLUMNS), 0.1)
    stage3[9, 2] = 0.5 if reads_one else 0.1
    marginal = np.zeros((measure.ROWS, measure.COLUMNS), dtype=bool)
    marginal[9, 2] = is_marginal
    judged = measure.precharged_bits(error, stage3, 0.3, marginal)
    assert bool(judged[9, 2]) is precharged
    assert np.count_nonzero(~judged) == (0 if precharged else 1)


def test_precharge_check_needs_the_whole_operating_point():
    print("an operating point without VMID or the marginal cells is refused")
    error = np.zeros((measure.ROWS, measure.COLUMNS))
    stage3 = np.zeros((measure.ROWS, measure.COLUMNS))
    with pytest.raises(measure.MeasureError):
        measure.precharged_bits(error, stage3, None, None)
