"""Macro figure tests on synthetic reads."""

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
LEVELS = {"vbp": 1.25, "vbias": 0.95, "vmid": 0.38, "vpre": 0.3805, "vnw": 0.33}
LEVELS.update({f"vvdd{column}": 0.45 for column in range(16)})


def known_key():
    generator = np.random.default_rng(7)
    return [int(bit) for bit in generator.integers(0, 2, 256)]


def strobe_times(count=16):
    return FIRST_STROBE + ROW_PERIOD * np.arange(count)


def precharge_samples():
    return strobe_times() - PRE_LEAD - 10e-9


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
    extra_times=(),
    clock_stop=None,
    skip_precharge=(),
):
    """Build a read with exact edges.

    strobe_delay places each strobe after its launching clock edge, bit_delay
    places the latch output after the strobe, bit_levels overrides a bit's
    output volts as {(row, column): volts}, node_shapes replaces a node as
    {name: function of time}. PRE rises with EN, falls 200 ns before each
    strobe and rises again 200 ns after it, except after row 15 and in the
    rows of skip_precharge, where it stays high.
    """
    key = known_key() if key is None else key
    bit_levels = bit_levels or {}
    node_shapes = node_shapes or {}
    strobes = strobe_times(strobe_count)

    # Align clock edges so that each strobe follows one by strobe_delay
    phase = (FIRST_STROBE - strobe_delay) % PERIOD
    last_clock = STOP if clock_stop is None else clock_stop
    clock_rises = np.arange(phase, last_clock - PERIOD / 2, PERIOD)
    clock_steps = []
    for rise in clock_rises:
        clock_steps += [(rise, VDDD), (rise + PERIOD / 2, 0.0)]

    # Build the time grid from 2.5 ns steps and every ramp end
    corners = [EN_RISE, EN_FALL, *strobes, *(strobes + 60e-9), *(strobes - PRE_LEAD), *(strobes + PRE_LEAD)]
    corners += [rise for rise in clock_rises] + [rise + PERIOD / 2 for rise in clock_rises]
    corners += list(strobes + bit_delay)
    edge_points = [point + offset for point in corners for offset in (-EDGE / 2, EDGE / 2)]
    time = np.unique(np.concatenate([np.arange(0.0, STOP, 2.5e-9), edge_points, extra_times, [STOP]]))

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

    # Hold each row's bit until the next strobe
    bits = []
    for column in range(16):
        steps = []
        for row, edge in enumerate(strobes[:16]):
            level = bit_levels.get((row, column), VDDD * key[16 * row + column])
            steps.append((edge + bit_delay, level))
        bits.append(ramps(time, 0.0, steps))

    nodes = {}
    for name, level in LEVELS.items():
        shape = node_shapes.get(name)
        nodes[name] = shape(time) if shape else np.full(time.shape, level)
    return Read(time=time, en=en, clk=clk, strobe=strobe, pre=pre, bits=bits, nodes=nodes, vddd=VDDD)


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
    print("3% VMID kick just after row 4's strobe")
    edge = strobe_times()[4]
    kick = [(edge + 1e-9, edge + 5e-9, edge + 50e-9, 0.03)]
    read = synthetic_read(
        node_shapes={"vmid": lambda time: 0.38 * (1 + triangles(time, kick))},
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
    print(f"VMID {sign * 3}% off in row 15 and {sign * 2}% off in row 3, both 10 ns before the strobe")
    samples = strobe_times() - 10e-9
    steps = [(samples[15], sign * 0.03), (samples[3], sign * 0.02)]

    def vmid(time):
        wave = np.full(time.shape, 0.38)
        for at, fraction in steps:
            wave += plateau(time, at - 5e-9, at + 5e-9, 0.38 * fraction)
        return wave

    extra = [at + offset for at, _ in steps for offset in (-6e-9, -5e-9, 5e-9, 6e-9)]
    figures = measure.evaluate(synthetic_read(node_shapes={"vmid": vmid}, extra_times=extra))
    assert figures.samples["vmid"][15] == pytest.approx(0.38 * (1 + sign * 0.03), abs=1e-12)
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


@pytest.mark.parametrize("offset_mv, settled", [(1.5, True), (-1.5, True), (2.5, False), (-2.5, False)])
def test_precharge_level_against_vmid(offset_mv, settled):
    print(f"VPRE {offset_mv:+} mV from VMID before row 5's PRE fall")
    at = precharge_samples()[5]

    def vpre(time):
        return 0.38 + plateau(time, at - 30e-9, at + 5e-9, offset_mv * 1e-3)

    extra = [at - 31e-9, at - 30e-9, at + 5e-9, at + 6e-9]
    figures = measure.evaluate(synthetic_read(node_shapes={"vpre": vpre}, extra_times=extra))
    assert figures.samples["vpre"][5] == pytest.approx(0.38 + offset_mv * 1e-3, abs=1e-12)
    assert figures.precharge_vmid[5] == pytest.approx(0.38, abs=1e-12)
    assert bool(figures.settled[5]) is settled
    assert figures.valid_bits == (256 if settled else 240)


@pytest.mark.parametrize("dip_at, settled", [("precharge", False), ("strobe", True)])
def test_precharge_level_uses_vmid_at_the_same_instant(dip_at, settled):
    print(f"VMID 3 mV low only at row 5's {dip_at} sample, VPRE steady 0.5 mV above VMID")
    at = precharge_samples()[5] if dip_at == "precharge" else strobe_times()[5] - 10e-9

    def vmid(time):
        return 0.38 + plateau(time, at - 5e-9, at + 5e-9, -0.003)

    extra = [at - 6e-9, at - 5e-9, at + 5e-9, at + 6e-9]
    figures = measure.evaluate(synthetic_read(node_shapes={"vmid": vmid}, extra_times=extra))
    assert figures.precharge_vmid[5] == pytest.approx(0.377 if dip_at == "precharge" else 0.38, abs=1e-12)
    assert bool(figures.settled[5]) is settled
    assert figures.valid_bits == (256 if settled else 240)


def test_vpre_moves_freely_while_pre_is_low():
    print("VPRE 6 mV low from each PRE fall until 20 ns after the next PRE rise")
    strobes = strobe_times()
    excursions = [(edge - PRE_LEAD + 5e-9, edge + PRE_LEAD + 20e-9) for edge in strobes]

    def vpre(time):
        wave = np.full(time.shape, 0.3805)
        for start, stop in excursions:
            wave += plateau(time, start, stop, -0.006)
        return wave

    extra = [point for start, stop in excursions for point in (start - EDGE, start, stop, stop + EDGE)]
    read = synthetic_read(node_shapes={"vpre": vpre}, extra_times=extra)
    assert measure.sample(read.time, read.nodes["vpre"], strobes[4] - 10e-9) == pytest.approx(0.3745)
    assert measure.sample(read.time, read.nodes["vpre"], strobes[4] + PRE_LEAD - 10e-9) == pytest.approx(0.3745)
    figures = measure.evaluate(read)
    np.testing.assert_allclose(figures.precharge_falls, strobes - PRE_LEAD, rtol=0, atol=1e-15)
    np.testing.assert_allclose(figures.samples["vpre"], 0.3805, rtol=0, atol=1e-12)
    assert figures.valid_bits == 256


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


@pytest.mark.parametrize("label", ["vnw", "vpre", "vvdd9"])
def test_missing_node_raises(label):
    print(f"a read without {label}")
    read = synthetic_read()
    nodes = dict(read.nodes)
    del nodes[label]
    with pytest.raises(MeasureError, match=label):
        Read(time=read.time, en=read.en, clk=read.clk, strobe=read.strobe, pre=read.pre, bits=read.bits,
             nodes=nodes, vddd=VDDD)


def test_garbled_node_raises():
    print("a VNW waveform with a NaN and one cut short")
    read = synthetic_read()
    for broken in (np.where(read.time > 5e-6, np.nan, read.nodes["vnw"]), read.nodes["vnw"][:-3]):
        nodes = dict(read.nodes, vnw=broken)
        with pytest.raises(MeasureError, match="vnw"):
            Read(time=read.time, en=read.en, clk=read.clk, strobe=read.strobe, pre=read.pre, bits=read.bits,
                 nodes=nodes, vddd=VDDD)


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


def test_read_from_waveforms_names_missing_vector():
    print("Read.from_waveforms with a missing vector")
    read = synthetic_read()
    waves = {"time": read.time, "v(en)": read.en, "v(clk)": read.clk, "v(strobe)": read.strobe, "v(pre)": read.pre}
    waves.update({f"v(bit{column})": wave for column, wave in enumerate(read.bits)})
    waves.update({f"v({name})": wave for name, wave in read.nodes.items()})
    labels = {name: f"v({name})" for name in LEVELS}
    built = Read.from_waveforms(waves, VDDD, labels)
    assert measure.evaluate(built).valid_bits == 256
    for name in ("v(bit7)", "v(pre)"):
        partial = dict(waves)
        del partial[name]
        with pytest.raises(MeasureError, match=re.escape(name)):
            Read.from_waveforms(partial, VDDD, labels)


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
    print("16 header currents of 0.125 uA sum to 2.0 uA")
    time, en, _ = current_case()
    headers = [np.where((time >= EN_RISE) & (time <= EN_FALL), 0.125e-6, 1e-12) for _ in range(16)]
    assert measure.block_current_ua(time, headers, 1, EN_RISE, EN_FALL) == pytest.approx(2.0, rel=1e-9)
    negative = [-wave for wave in headers]
    assert measure.block_current_ua(time, negative, -1, EN_RISE, EN_FALL) == pytest.approx(2.0, rel=1e-9)
    assert measure.block_current_ua(time, negative, 1, EN_RISE, EN_FALL) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.block_current_ua(time, headers, 2, EN_RISE, EN_FALL)
    with pytest.raises(MeasureError):
        measure.block_current_ua(time, [], 1, EN_RISE, EN_FALL)


def test_fingerprint_compare():
    print("fingerprint in mV with VNW, and comparison within 0.1 mV")
    first = measure.fingerprint(0.2101, 0.2205, 0.1999, 0.4512, 0.3307)
    assert first == pytest.approx({"vm1_r0_c0": 210.1, "vm1_r7_c7": 220.5, "vm1_r15_c15": 199.9,
                                   "vvdd_c0": 451.2, "vnw": 330.7})
    close = dict(first, vm1_r7_c7=first["vm1_r7_c7"] + 0.08)
    far = dict(first, vvdd_c0=first["vvdd_c0"] - 0.25)
    well = dict(first, vnw=first["vnw"] + 0.15)
    worst, passed = measure.compare(first, close)
    assert worst == pytest.approx(0.08) and passed
    worst, passed = measure.compare(first, far)
    assert worst == pytest.approx(0.25) and not passed
    worst, passed = measure.compare(well, first)
    assert worst == pytest.approx(0.15) and not passed
    worst, passed = measure.compare(far, first, tolerance_mv=0.3)
    assert passed
    for name in ("vvdd_c0", "vnw"):
        partial = dict(first)
        del partial[name]
        with pytest.raises(MeasureError):
            measure.compare(first, partial)
        with pytest.raises(MeasureError):
            measure.compare(partial, first)
    with pytest.raises(MeasureError):
        measure.fingerprint(0.2, math.nan, 0.2, 0.45, 0.33)
    with pytest.raises(MeasureError):
        measure.fingerprint(0.2, 0.2, 0.2, 0.45, math.inf)
