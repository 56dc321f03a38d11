"""Read bench measurements on synthetic waveforms"""

import math
import shutil

import numpy as np
import pytest

from akaveil import measure, read_bench
from akaveil.read_bench import BenchError, CellState, RowRead

VDD = 1.8
VMID = 0.42
PARAMETERS = {"WAKE_CYCLES": 2, "PRE_CYCLES": 1, "EVAL_CYCLES": 2}
STEP = 0.05e-9


def logic_wave(time, changes):
    """A logic line from schedule changes, with the same ramps as the bench's sources."""
    level = np.full(time.shape, changes[0][1] * VDD)
    previous = changes[0][1]
    for at, new in changes[1:]:
        ramp = np.clip((time - at) / read_bench.EDGE_S, 0.0, 1.0)
        level = np.where(time >= at, (previous + (new - previous) * ramp) * VDD, level)
        previous = new
    return level


def synthetic_cycles(cycles):
    changes = read_bench.schedule(PARAMETERS, cycles)
    stop = read_bench.schedule_stop(PARAMETERS, cycles)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, logic_wave(time, changes["pre"]), logic_wave(time, changes["strobe"])


def step(time, at, height):
    return np.where(time >= at, height, 0.0)


# Sequence

def test_schedule_follows_the_sequencer():
    print("PRE, STROBE and ROW change at the sequencer's cycles, with the wake wait and one idle cycle first, and each row rises as PRE falls")
    parameters = {"WAKE_CYCLES": 37, "PRE_CYCLES": 3, "EVAL_CYCLES": 8}
    changes = read_bench.schedule(parameters, [None, *range(16)])
    clock = 100e-9
    first = 39 * clock
    assert changes["pre"][:3] == [(0.0, 1), (pytest.approx(38 * clock), 0), (pytest.approx(first), 1)]
    assert changes["pre"][3] == (pytest.approx(first + 3 * clock), 0)
    assert changes["strobe"][1:3] == [(pytest.approx(first + 11 * clock), 1), (pytest.approx(first + 12 * clock), 0)]
    assert changes["row0"] == [(0.0, 0), (pytest.approx(first + 16 * clock), 1),
                               (pytest.approx(first + 25 * clock), 0)]
    assert changes["row15"][1][0] == pytest.approx(first + 16 * 13 * clock + 3 * clock)
    assert read_bench.schedule_stop(parameters, [None, *range(16)]) == pytest.approx(first + 17 * 13 * clock)


def test_schedule_refuses_bad_parameters():
    print("a missing or zero precharge count fails")
    with pytest.raises(BenchError, match="PRE_CYCLES"):
        read_bench.schedule({"WAKE_CYCLES": 37, "EVAL_CYCLES": 8}, [None])
    with pytest.raises(BenchError, match="PRE_CYCLES"):
        read_bench.schedule({"WAKE_CYCLES": 37, "PRE_CYCLES": 0, "EVAL_CYCLES": 8}, [None])


def test_pwl_ramps_from_each_change():
    print("each change ramps over 1 ns from its own time")
    text = read_bench.pwl([(0.0, 1), (100e-9, 0), (300e-9, 1)])
    assert text == "PWL(0 {1*vdd} 1e-07 {1*vdd} 1.01e-07 {0*vdd} 3e-07 {0*vdd} 3.01e-07 {1*vdd})"


def test_line_edges_find_every_cycle():
    print("edges land on the 50% crossings, and a missing or extra edge fails")
    time, pre, strobe = synthetic_cycles([None, 0, 1])
    edges = read_bench.line_edges(time, pre, strobe, VDD, 3)
    changes = read_bench.schedule(PARAMETERS, [None, 0, 1])
    half = read_bench.EDGE_S / 2
    assert edges["pre_rise"] == pytest.approx([at + half for at, level in changes["pre"][1:] if level == 1], abs=1e-12)
    assert edges["pre_fall"] == pytest.approx([at + half for at, level in changes["pre"][2:] if level == 0], abs=1e-12)
    assert edges["strobe_fall"] - edges["strobe_rise"] == pytest.approx(np.full(3, 100e-9), abs=1e-12)
    with pytest.raises(BenchError, match="PRE rises 3 times, the read has 4"):
        read_bench.line_edges(time, pre, strobe, VDD, 4)
    with pytest.raises(BenchError, match="not finite"):
        read_bench.line_edges(time, np.where(time > 1e-6, np.nan, pre), strobe, VDD, 3)


def test_line_edges_refuse_a_strobe_inside_the_precharge():
    print("a STROBE that rises before PRE falls is out of order")
    time, pre, strobe = synthetic_cycles([None])
    edges = read_bench.line_edges(time, pre, strobe, VDD, 1)
    early = logic_wave(time, [(0.0, 0), (edges["pre_rise"][0] + 10e-9, 1), (edges["pre_rise"][0] + 50e-9, 0)])
    with pytest.raises(BenchError, match="out of the sequencer's order"):
        read_bench.line_edges(time, pre, early, VDD, 1)


# Kicks

def kicked_cycle(kicks):
    """An empty cycle whose READ and VMIDL step by the given mV just after each edge."""
    time, pre, strobe = synthetic_cycles([None])
    edges = read_bench.line_edges(time, pre, strobe, VDD, 1)
    read = np.full(time.shape, VMID)
    vmidl = np.full(time.shape, VMID)
    for name, kick in kicks.items():
        at = edges[name][0] + 0.3e-9
        # Half of each kick lands on READ upwards and half on VMIDL downwards
        read = read + step(time, at, kick / 2e3)
        vmidl = vmidl - step(time, at, kick / 2e3)
        # A common step moves both and is no kick
        read = read + step(time, at, 5e-3)
        vmidl = vmidl + step(time, at, 5e-3)
    return time, read, vmidl, edges


def test_kicks_of_each_edge():
    print("each edge gets its own kick, signed steps come back as magnitudes")
    kicks = {"pre_rise": 0.3, "pre_fall": -1.2, "strobe_rise": 2.5, "strobe_fall": -0.7}
    time, read, vmidl, edges = kicked_cycle(kicks)
    found = read_bench.cycle_kicks(time, read, vmidl, edges)
    print(f"  {found}")
    assert found == pytest.approx({name: abs(value) for name, value in kicks.items()}, abs=1e-9)


def test_kick_ignores_what_comes_after_its_window():
    print("a step 5 ns after the strobe, once the edge is over, is not the strobe's kick")
    time, read, vmidl, edges = kicked_cycle({"strobe_rise": 1.0})
    late = read + step(time, edges["strobe_rise"][0] + 5e-9, 4e-3)
    assert read_bench.edge_kick_mv(time, late, vmidl, edges["strobe_rise"][0]) == pytest.approx(1.0, abs=1e-9)


def test_worst_kick_in_both_orders():
    print("the largest kick wins whichever edge carries it")
    first = {"pre_rise": 0.4, "pre_fall": 1.9, "strobe_rise": 0.8, "strobe_fall": 1.1}
    second = {"pre_rise": 1.9, "pre_fall": 0.4, "strobe_rise": 1.1, "strobe_fall": 0.8}
    assert read_bench.worst_kick(first) == ("pre_fall", 1.9)
    assert read_bench.worst_kick(second) == ("pre_rise", 1.9)
    with pytest.raises(BenchError, match="kicks of"):
        read_bench.worst_kick({"pre_rise": 0.4, "pre_fall": 0.2, "strobe_rise": 0.1})


# Row reads

def row_cycle():
    """Two cycles: READ - VMIDL holds a release value, ramps to a strobe value, then the strobe kicks it."""
    time, pre, strobe = synthetic_cycles([None, 0])
    edges = read_bench.line_edges(time, pre, strobe, VDD, 2)
    vmidl = np.full(time.shape, VMID)
    difference = np.zeros(time.shape)
    bit = np.zeros(time.shape)
    plan = [(0.4e-3, -1.5e-3, 0.0), (-2.0e-3, 31.0e-3, VDD)]
    for cycle, (release, before_strobe, level) in enumerate(plan):
        # Hold the release level through the precharge, then jump 3 mV at the PRE fall and ramp
        start = edges["pre_fall"][cycle]
        stop = edges["strobe_rise"][cycle] - read_bench.STROBE_LEAD_S
        difference = np.where((time >= edges["pre_rise"][cycle]) & (time < start), release, difference)
        ramp = np.clip((time - start) / (stop - start), 0, 1)
        inside = (time >= start) & (time <= stop)
        difference = np.where(inside, release + 3e-3 + (before_strobe - release - 3e-3) * ramp, difference)
        # Hold the strobe value up to the edge, then kick it 50 mV the other way
        held = (time > stop) & (time < edges["strobe_fall"][cycle])
        difference = np.where(held, before_strobe - 50e-3 * (time > edges["strobe_rise"][cycle]), difference)
        bit = np.where((time > edges["strobe_rise"][cycle] + 3e-9) & (time < edges["strobe_fall"][cycle] + 0.5e-9),
                       level, bit)
    return time, VMID + difference, vmidl, bit, edges


def test_row_reads_sample_release_strobe_and_bit():
    print("READ - VMIDL as PRE falls and 2 ns before the strobe, and the bit 1 ns before capture")
    time, read, vmidl, bit, edges = row_cycle()
    reads = read_bench.row_reads(time, read, vmidl, bit, edges, VDD)
    for item in reads:
        print(f"  {item}")
    assert [item.release_mv for item in reads] == pytest.approx([0.4, -2.0], abs=1e-6)
    assert [item.strobe_mv for item in reads] == pytest.approx([-1.5, 31.0], abs=1e-6)
    assert [item.bit for item in reads] == [0, 1]
    assert all(item.at_rail for item in reads)


def test_row_reads_flag_a_bit_off_the_rails():
    print("a latch output at half the supply is not at a rail")
    time, read, vmidl, bit, edges = row_cycle()
    half = np.where(bit > 0, VDD / 2 + 0.01, bit)
    reads = read_bench.row_reads(time, read, vmidl, half, edges, VDD)
    assert reads[1].bit == 1 and not reads[1].at_rail


def test_row_reads_refuse_garbled_waveforms():
    print("a short or non-finite waveform fails")
    time, read, vmidl, bit, edges = row_cycle()
    with pytest.raises(BenchError, match="points"):
        read_bench.row_reads(time, read[:-5], vmidl, bit, edges, VDD)
    with pytest.raises(BenchError, match="not finite"):
        read_bench.row_reads(time, read, vmidl, np.full(time.shape, np.inf), edges, VDD)


def test_side_margin_and_its_smallest():
    print("margins are positive on the operating point's side, and the smallest ignores marginal cells")
    sides = read_bench.side_margin_mv([12.0, -30.0, -4.0, 8.0], [1, 0, 1, 0])
    assert list(sides) == [12.0, 30.0, -4.0, -8.0]
    assert read_bench.smallest_margin_mv(sides, [False, False, False, True]) == -4.0
    assert read_bench.smallest_margin_mv(sides, [False, False, True, False]) == -8.0
    with pytest.raises(BenchError, match="no decided cell"):
        read_bench.smallest_margin_mv(sides, [True, True, True, True])
    with pytest.raises(BenchError, match="bit of 0 or 1"):
        read_bench.side_margin_mv([1.0, 2.0], [1, 2])


def test_release_worst_in_both_orders():
    print("the largest release magnitude wins wherever it sits and whatever its sign")
    low = RowRead(0.5, 0.0, 0.0, 0, True)
    high = RowRead(-3.5, 0.0, 0.0, 0, True)
    assert read_bench.release_worst_mv([low, high]) == 3.5
    assert read_bench.release_worst_mv([high, low]) == 3.5
    with pytest.raises(BenchError):
        read_bench.release_worst_mv([])


# Misreads

def reads_for(bits, rails=None):
    rails = rails or [True] * len(bits)
    return [RowRead(0.0, 0.0, VDD * bit, bit, rail) for bit, rail in zip(bits, rails)]


def test_misreads_count_decided_cells_only():
    print("a wrong bit and an unresolved bit count, a marginal cell does not")
    expected = np.array([1, 0] * 8)
    bits = expected.copy()
    bits[[2, 5, 9]] ^= 1
    rails = [True] * 16
    rails[12] = False
    marginal = np.zeros(16, dtype=bool)
    marginal[9] = True
    wrong = read_bench.misreads(reads_for(bits, rails), expected, marginal)
    assert list(np.nonzero(wrong)[0]) == [2, 5, 12]


def test_misreads_see_an_inverted_latch():
    print("a latch that inverts every bit misreads every decided cell")
    expected = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0])
    marginal = np.zeros(16, dtype=bool)
    marginal[4] = True
    assert np.count_nonzero(read_bench.misreads(reads_for(1 - expected), expected, marginal)) == 15


def test_misreads_refuse_short_or_wrong_inputs():
    print("fewer than 16 reads or a marginal list that is not boolean fails")
    expected = np.zeros(16, dtype=int)
    with pytest.raises(BenchError):
        read_bench.misreads(reads_for([0] * 15), expected, np.zeros(16, dtype=bool))
    with pytest.raises(BenchError):
        read_bench.misreads(reads_for([0] * 16), expected, np.zeros(16))


def test_expected_bits_follow_stage3_against_vmid():
    print("a cell reads 1 where its stage-3 output lies above VMID")
    stage3 = np.full(16, 0.0)
    stage3[[3, 7]] = [0.65, 0.43]
    bits = read_bench.expected_bits(stage3, VMID)
    assert list(np.nonzero(bits)[0]) == [3, 7]
    with pytest.raises(BenchError):
        read_bench.expected_bits(stage3[:15], VMID)
    with pytest.raises(BenchError):
        read_bench.expected_bits(stage3, math.nan)


def test_column_margins_use_the_stage1_offset_on_a_rail():
    print("with V3 on a rail the margin is the stage-1 offset (VM1 - V2) / (1 + A)")
    gain = 14.0
    state = {"vm1": np.full(16, 0.43), "v2": np.linspace(0.1, 0.6, 16), "v3": np.where(np.arange(16) < 8, 0.66, 0.0),
             "vvdd": 0.66}
    margins = read_bench.column_margins(state, VMID, gain)
    assert margins == pytest.approx((state["vm1"] - state["v2"]) / (1 + gain))


# Root finding

def test_find_root_through_a_railed_transfer():
    print("a root behind a railed stage is found on either side of the start")
    for root, sign in ((0.0123, -1.0), (-0.0371, 1.0)):
        calls = []

        def transfer(x, root=root, sign=sign):
            calls.append(x)
            return sign * 0.3 * math.tanh((x - root) / 0.002)

        found = read_bench.find_root(transfer, 0.0, 0.005, 1e-6)
        print(f"  root {root}: {found:.6f} after {len(calls)} evaluations")
        assert found == pytest.approx(root, abs=1e-6)


def test_find_root_fails_without_a_sign_change():
    print("a function that never crosses zero within the limit fails")
    with pytest.raises(BenchError, match="no sign change"):
        read_bench.find_root(lambda x: 0.1 + 0.01 * x, 0.0, 0.005, 1e-6, limit=0.3)
    with pytest.raises(BenchError, match="not finite"):
        read_bench.find_root(lambda x: math.nan, 0.0, 0.005, 1e-6)


def test_bisect_finds_the_turn_either_way():
    print("a normal and a swapped latch both give their decision point")
    point, rising = read_bench.bisect(lambda x: x > 0.0042, -0.08, 0.08, 1e-6)
    assert point == pytest.approx(0.0042, abs=1e-6) and rising
    point, rising = read_bench.bisect(lambda x: x < -0.003, -0.08, 0.08, 1e-6)
    assert point == pytest.approx(-0.003, abs=1e-6) and not rising
    with pytest.raises(BenchError, match="does not change"):
        read_bench.bisect(lambda x: True, -0.08, 0.08, 1e-6)


# Forced cell

class ModelCell:
    """Three inverters with known trip points, moved by the shifts of stages 1 and 3."""

    HALF_SWING = 0.3

    def __init__(self, vm1=0.4465, vm2=0.4381, vm3=0.452, gain2=14.0, gain3=15.0, slope1=0.92, slope3=0.9,
                 coupling=0.002):
        self.vm1, self.vm2, self.vm3 = vm1, vm2, vm3
        self.gain2, self.gain3 = gain2, gain3
        self.slope1, self.slope3, self.coupling = slope1, slope3, coupling

    def trips(self, shift1, shift3):
        return (self.vm1 + self.slope1 * shift1, self.vm2 + self.coupling * shift3, self.vm3 + self.slope3 * shift3)

    def __call__(self, shift1, shift3):
        vm1, vm2, vm3 = self.trips(shift1, shift3)
        h = self.HALF_SWING
        v2 = vm2 - h * math.tanh(self.gain2 * (vm1 - vm2) / h)
        v3 = vm3 - h * math.tanh(self.gain3 * (v2 - vm3) / h)
        return CellState(vm1, v2, v3)


@pytest.mark.parametrize("stage1, stage3", [(0.66e-3, 0.0), (3e-3, -10e-3), (-3e-3, 10e-3)])
def test_force_offsets_hit_both_targets(stage1, stage3):
    print(f"stage-1 offset {stage1 * 1e3} mV and stage-3 trip point {stage3 * 1e3} mV from stage 2's")
    cell = ModelCell()
    forced = read_bench.force_offsets(cell, stage1, stage3)
    vm1, vm2, vm3 = cell.trips(forced.shift1_v, forced.shift3_v)
    print(f"  shifts {forced.shift1_v * 1e3:.3f} and {forced.shift3_v * 1e3:.3f} mV, "
          f"VM1 - VM2 {(vm1 - vm2) * 1e3:.4f} mV, VM3 - VM2 {(vm3 - vm2) * 1e3:.4f} mV")
    assert vm1 - vm2 == pytest.approx(stage1, abs=2e-6)
    assert vm3 - vm2 == pytest.approx(stage3, abs=2e-5)
    assert forced.trip2_v == pytest.approx(vm2, abs=1e-6)
    assert forced.state == cell(forced.shift1_v, forced.shift3_v)


def test_force_offsets_on_a_cell_that_reads_the_other_way():
    print("a die whose cell starts 20 mV below stage 2's trip point is moved across it")
    cell = ModelCell(vm1=0.418, vm3=0.41)
    forced = read_bench.force_offsets(cell, 0.66e-3, 0.0)
    vm1, vm2, vm3 = cell.trips(forced.shift1_v, forced.shift3_v)
    assert vm1 - vm2 == pytest.approx(0.66e-3, abs=2e-6)
    assert vm3 - vm2 == pytest.approx(0.0, abs=2e-5)
    assert forced.state.v3 > VMID


# Latch offset

def test_offset_sigma_adds_in_quadrature():
    print("sensitivities times sigmas add as squares")
    sigma = read_bench.offset_sigma({"a": 1.0, "b": -0.5}, {"a": 3e-3, "b": 4e-3})
    assert sigma == pytest.approx(math.sqrt(13) * 1e-3)
    with pytest.raises(BenchError):
        read_bench.offset_sigma({"a": 1.0}, {"a": 3e-3, "b": 4e-3})
    with pytest.raises(BenchError):
        read_bench.offset_sigma({"a": math.nan}, {"a": 3e-3})


def test_kit_vth_sigma_of_the_latch_devices():
    print("the input pair's PMOS takes no geometry factor, the regenerative NMOS does")
    coefficients = {"nfet": 3.356e-3, "pfet": 5.856e-3}
    assert read_bench.kit_vth_sigma("sky130_fd_pr__pfet_01v8", 0.5, 2.0, coefficients) == pytest.approx(5.856e-3)
    assert read_bench.kit_vth_sigma("sky130_fd_pr__nfet_01v8", 0.3, 0.84, coefficients) == pytest.approx(12.37e-3,
                                                                                                        abs=0.01e-3)
    with pytest.raises(BenchError, match="no mismatch rule"):
        read_bench.kit_vth_sigma("sky130_fd_pr__nfet_03v3_nvt", 0.9, 1.26, coefficients)


def test_latch_devices_are_those_on_the_decision_nodes():
    print("the input pair, both regenerative pairs and the four reset switches")
    devices = read_bench.latch_devices(read_bench.LATCH.read_text())
    names = sorted(path.split(".")[2] for path, *_ in devices)
    assert names == ["xcn1", "xcn2", "xcp1", "xcp2", "xin1", "xin2", "xr1", "xr2", "xr3", "xr4"]
    with pytest.raises(BenchError, match="devices on"):
        read_bench.latch_devices(".subckt akaveil_latch A B\nxn OP G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


# Naming

FLAT = """.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW ROW7 PRE STROBE BIT
X1 vvdd xcell7_vm1 xcell7_vm1 VNW sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 VSS xcell7_vm1 xcell7_vm1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 xcell7_v2 xcell7_vm1 vvdd VNW sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 VSS xcell7_vm1 xcell7_v2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 vvdd xcell7_v2 xcell7_v3 VNW sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 xcell7_v3 xcell7_v2 vvdd VNW sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 VSS xcell7_v2 xcell7_v3 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 xcell7_v3 xcell7_v2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xcell7_v3 ROW7 read VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
.ends
"""

SCHEMATIC = """.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW ROW7 PRE STROBE BIT
xcell7 VVDD VSS VNW ROW7 READ akaveil_cell
.ends
.subckt akaveil_cell VVDD VSS VNW ROW READ
xn1 VM1 VM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 VM1 VM1 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 V2 VM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 V2 VM1 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn3a V3 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp3a V3 V2 VVDD VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsw READ ROW V3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_cell_devices_of_the_drawn_column():
    print("stages are found by their connections, whichever terminal the extraction names the drain")
    column = read_bench.Column.from_netlist(FLAT)
    assert column.flat and column.vmidl == "xcolumn.xlatch_vmidl" and column.cell(7, "v2") == "xcolumn.xcell7_v2"
    stages = read_bench.cell_devices(FLAT, column, 7)
    assert stages == {
        "stage1": ["m.xcolumn.x1.msky130_fd_pr__pfet_01v8", "m.xcolumn.x2.msky130_fd_pr__nfet_01v8"],
        "stage2": ["m.xcolumn.x3.msky130_fd_pr__pfet_01v8", "m.xcolumn.x4.msky130_fd_pr__nfet_01v8"],
        "stage3": ["m.xcolumn.x5.msky130_fd_pr__pfet_01v8", "m.xcolumn.x6.msky130_fd_pr__pfet_01v8",
                   "m.xcolumn.x7.msky130_fd_pr__nfet_01v8", "m.xcolumn.x8.msky130_fd_pr__nfet_01v8"],
    }


def test_cell_devices_of_the_schematic_column():
    print("the schematic column names a cell's devices below its instance")
    column = read_bench.Column.from_netlist(SCHEMATIC)
    assert not column.flat and column.vmidl == "xcolumn.xlatch.vmidl" and column.cell(7, "v3") == "xcolumn.xcell7.v3"
    stages = read_bench.cell_devices(SCHEMATIC, column, 7)
    assert stages["stage1"] == ["m.xcolumn.xcell7.xn1.msky130_fd_pr__nfet_01v8",
                                "m.xcolumn.xcell7.xp1.msky130_fd_pr__pfet_01v8"]
    assert len(stages["stage3"]) == 2


def test_cell_devices_refuse_an_unpaired_stage():
    print("a stage 3 without its PMOS fails")
    broken = "\n".join(line for line in FLAT.splitlines() if not line.startswith(("X5 ", "X6 ")))
    with pytest.raises(BenchError, match="stage3"):
        read_bench.cell_devices(broken, read_bench.Column.from_netlist(broken), 7)


def test_value_of_a_missing_print_fails():
    print("a vector that ngspice did not print fails")
    with pytest.raises(BenchError, match="printed no v\\(read\\)"):
        read_bench.value_of({"v(vmidl)": 0.4}, "v(read)")


# ngspice session

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_answers_and_refuses_errors(tmp_path):
    print("a pipe session prints values, alters a source, and fails on an ngspice error")
    deck = "* session\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    session = read_bench.Session(deck, tmp_path, "divider")
    try:
        assert read_bench.value_of(session.values("op", "print v(b)"), "v(b)") == pytest.approx(0.75)
        session.run("alter v1 dc = 2")
        assert read_bench.value_of(session.values("op", "print v(b)"), "v(b)") == pytest.approx(1.5)
        with pytest.raises(BenchError, match="no such"):
            session.run("alter @m.nothing[delvto] = 0.01")
    finally:
        cpu = session.close()
    assert cpu >= 0 and (tmp_path / "divider.log").exists()
