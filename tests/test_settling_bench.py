"""Settling bench measurements on synthetic waveforms"""

import math

import numpy as np
import pytest

from akaveil import settling_bench
from akaveil.read_bench import BenchError

EN = settling_bench.EN_AT_S
TRIP = 0.37
TIME = np.linspace(0.0, 15e-6, 3001)

NETLIST = """
.subckt akaveil_bias VDDA VSS EN VBP VBIAS VMID VBLEED VNW VPW
.ends akaveil_bias
.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW VPW ROW0 ROW1 PRE STROBE BIT
.ends akaveil_column
"""


def approach(final, start, tau, at=EN):
    """A node that leaves start at the EN edge and settles on final with one time constant."""
    after = np.clip(TIME - at, 0.0, None)
    return final + (start - final) * np.exp(-after / tau)


# Settling time

@pytest.mark.parametrize("side", [1, -1])
def test_settle_time_of_an_exponential(side):
    final = TRIP + side * 0.2
    tau = 1e-6
    v3 = approach(final, TRIP - side * 0.1, tau)
    expected = tau * math.log(0.3 / (0.2 - settling_bench.SETTLED_V))
    print(f"side {side:+d}: V3 from 100 mV on the wrong side to 200 mV past, 30 mV past after {expected * 1e6:.3f} us")
    settle, settled = settling_bench.settle_time(TIME, v3, TRIP, side, EN)
    assert settled
    assert settle == pytest.approx(expected, abs=2 * (TIME[1] - TIME[0]))


def test_settle_time_takes_the_last_entry():
    print("V3 past the margin, back inside it, and past again: the last entry counts")
    v3 = np.full(TIME.shape, TRIP + 0.1)
    v3[(TIME > 2e-6) & (TIME < 3e-6)] = TRIP + 0.01
    settle, settled = settling_bench.settle_time(TIME, v3, TRIP, 1, EN)
    assert settled
    first_after = TIME[TIME >= 3e-6][0]
    assert settle == pytest.approx(first_after - EN)


def test_settle_time_of_a_cell_that_never_arrives():
    print("a cell still on the wrong side at the end is timed at the whole run and marked unsettled")
    v3 = approach(TRIP + 0.2, TRIP - 0.1, 50e-6)
    settle, settled = settling_bench.settle_time(TIME, v3, TRIP, 1, EN)
    assert not settled
    assert settle == pytest.approx(TIME[-1] - EN)


def test_settle_time_of_a_cell_already_there():
    print("a cell past the margin from EN on settles at 0")
    settle, settled = settling_bench.settle_time(TIME, np.full(TIME.shape, TRIP - 0.3), TRIP, -1, EN)
    assert settled and settle == 0.0


def test_settle_time_refuses_bad_input():
    print("a side of 0, a trip point that is not a number, NaN in V3, unequal lengths and a run before EN fail")
    v3 = np.full(TIME.shape, TRIP + 0.1)
    with pytest.raises(BenchError):
        settling_bench.settle_time(TIME, v3, TRIP, 0, EN)
    with pytest.raises(BenchError):
        settling_bench.settle_time(TIME, v3, math.nan, 1, EN)
    with pytest.raises(BenchError):
        settling_bench.settle_time(TIME, np.where(TIME > 1e-6, np.nan, v3), TRIP, 1, EN)
    with pytest.raises(BenchError):
        settling_bench.settle_time(TIME, v3[:-5], TRIP, 1, EN)
    with pytest.raises(BenchError):
        settling_bench.settle_time(TIME, v3, TRIP, 1, TIME[-1] + 1e-6)


def test_value_at_a_time():
    print("V2 is interpolated at the strobe, and a strobe after the run fails")
    wave = TIME * 1e5
    assert settling_bench.at_time(TIME, wave, 4.95e-6) == pytest.approx(0.495)
    with pytest.raises(BenchError):
        settling_bench.at_time(TIME, wave, 20e-6)


# Timing and decks

def test_first_strobe_follows_the_sequencer():
    print("one start cycle, the wake wait, the precharge and the evaluation: 4.9 us at 37, 3 and 8 cycles")
    parameters = {"WAKE_CYCLES": 37, "PRE_CYCLES": 3, "EVAL_CYCLES": 8}
    assert settling_bench.first_strobe_s(parameters) == pytest.approx(4.9e-6)
    parameters["WAKE_CYCLES"] = 20
    assert settling_bench.first_strobe_s(parameters) == pytest.approx(3.2e-6)


def test_shared_rails_come_from_the_ports():
    print("the rails are the bias tree's outputs that the column takes, VPW among them")
    assert settling_bench.shared_rails(NETLIST) == ["vbias", "vmid", "vbleed", "vnw", "vpw"]


def test_wake_deck_holds_the_other_columns():
    print("the wake deck holds the column, 15 follower columns, the loads and EN high in the operating point")
    loads = {"vnw": 6.5e-12, "vpw": 2.4e-12}
    deck = settling_bench.wake_deck("/h.spice", "/n.spice", NETLIST, loads).splitlines()
    assert sum(line.startswith("xother") for line in deck) == settling_bench.OTHER_COLUMNS
    assert "cother_vnw vnw 0 6.5e-12" in deck and "cother_vpw vpw 0 2.4e-12" in deck
    en = next(line for line in deck if line.startswith("ven "))
    assert "dc {vdd}" in en and "pwl(0 0 " in en
    column = next(line for line in deck if line.startswith("xcolumn "))
    assert column.split()[1:10] == ["vdda", "0", "en_b", "vbias", "vbleed", "vmid", "vnw", "vpw", "row0"]
    assert any(line.startswith(".include") and "akaveil_follower" in line for line in deck)
    drawn = NETLIST + ".subckt akaveil_follower VDDA VSS EN_B VBIAS VBLEED VVDD\n.ends akaveil_follower\n"
    deck = settling_bench.wake_deck("/h.spice", "/n.spice", drawn, loads).splitlines()
    assert not any("akaveil_follower.spice" in line for line in deck)
