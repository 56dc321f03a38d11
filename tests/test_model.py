"""Key model tests."""

import copy
import json

import numpy as np
import pytest

from akaveil import model
from akaveil.model import ModelError

GAIN = 4.0
VMID = 0.3
VVDD = 0.6


def point(margins_mv, noise_mv, vvdd=VVDD, vmid=VMID, gain=GAIN):
    """An operating point whose cells sit in their linear range with the given margins."""
    margins = np.asarray(margins_mv, dtype=float).reshape(16, 16) * 1e-3
    return {"v1": np.full((16, 16), vmid).tolist(), "v2": np.full((16, 16), vmid).tolist(),
            "v3": (vmid + margins * gain**2).tolist(), "vvdd": np.full(16, vvdd).tolist(), "vmid": vmid,
            "gain": gain, "noise_v": noise_mv * 1e-3}


def document(margins_mv, supply_mv=None, heated_mv=None, typical_mv=None, noise_mv=0.01, heated_noise_mv=None,
             heated_gain=GAIN):
    margins_mv = np.asarray(margins_mv, dtype=float)
    heated_noise_mv = noise_mv if heated_noise_mv is None else heated_noise_mv
    return {"corner": "tt", "seed": 1, "vdd": 1.8, "temp": 27.0, "supply_step_v": 0.1, "temp_step_c": 10.0,
            "operating_point": point(margins_mv, noise_mv),
            "supply_operating_point": point(margins_mv if supply_mv is None else supply_mv, noise_mv,
                                            vvdd=VVDD + 0.001),
            "temp_operating_point": point(margins_mv if heated_mv is None else heated_mv, heated_noise_mv,
                                          vvdd=VVDD - 0.002, gain=heated_gain),
            "typical": {"margins_mv": (margins_mv if typical_mv is None else np.asarray(typical_mv)).tolist(),
                        "noise_mv": noise_mv}}


def quarters(*values):
    """256 margins, a quarter of the cells at each of four values."""
    return np.repeat(np.asarray(values, dtype=float), 64)


def test_review_case_decides_zero():
    print("VM1 210.0 mV, VM2 209.5 mV, A 15, VM3 195 mV: stage 3 goes low and the bit is 0")
    v2, v3 = model.stage_outputs(0.2100, 0.2095, 0.195, 15.0, 15.0, VVDD)
    assert v2 == pytest.approx(0.2020)
    assert v3 == pytest.approx(0.090)
    margin = model.decision_margin(0.2100, v2, v3, 0.195, VVDD, 15.0)
    assert margin < 0
    assert margin == pytest.approx((0.090 - 0.195) / 15**2)

    # The stage-1 offset alone says 1
    assert (0.2100 - v2) / 16 > 0


def test_margins_of_known_sign_and_size():
    print("cells at +5 and -5 mV in the linear range read back their margins")
    margins = model.decision_margin(VMID, VMID, VMID + np.array([5e-3, -5e-3]) * GAIN**2, VMID, VVDD, GAIN)
    assert margins == pytest.approx([5e-3, -5e-3])


def test_saturated_cell_takes_the_larger_bound_in_both_orders():
    print("stage 3 on a rail: the larger of the referred and offset bounds, with the sign of V3")
    high = 0.95 * VVDD
    referred = (high - VMID) / GAIN**2

    # Offset larger than the referred bound
    v1 = VMID + 2 * referred * (1 + GAIN)
    assert model.decision_margin(v1, VMID, high, VMID, VVDD, GAIN) == pytest.approx(2 * referred)

    # Referred bound larger than the offset
    v1 = VMID + 0.5 * referred * (1 + GAIN)
    assert model.decision_margin(v1, VMID, high, VMID, VVDD, GAIN) == pytest.approx(referred)

    # Sign from V3 against VMID, even with the offset of the other sign
    low = 0.05 * VVDD
    margin = model.decision_margin(VMID + 0.01, VMID, low, VMID, VVDD, GAIN)
    assert margin < 0
    assert abs(margin) == pytest.approx(max((VMID - low) / GAIN**2, 0.01 / (1 + GAIN)))


def test_noise_spreads_the_decision():
    print("margin of one sigma reads 1 with 84 percent, and errs against its golden bit")
    assert model.ones_probability(0.0, 1e-3) == pytest.approx(0.5)
    assert model.ones_probability(1e-3, 1e-3) == pytest.approx(0.841345, abs=1e-6)
    assert model.ones_probability(-1e-3, 1e-3) == pytest.approx(0.158655, abs=1e-6)
    assert model.read_error(np.array([0.9, 0.9, 0.2]), np.array([True, False, False])) == pytest.approx([0.1, 0.9, 0.2])
    assert model.native_error(np.array([0.9, 0.2])) == pytest.approx([0.1, 0.2])


def test_known_shift_flips_only_the_small_positive_cells():
    print("a -6 mV shift over 10 C flips the +5 mV quarter, not +9 mV nor -5 mV")
    margins = quarters(5, 9, -5, -5)
    params = model.parameters(document(margins, heated_mv=margins - 6))
    assert model.step_flip_fraction(params, temp_step=10.0) == pytest.approx(0.25, abs=1e-3)
    assert model.die_flip_fraction(params, temp_step=10.0) == pytest.approx(0.25, abs=1e-3)

    # Twice the shift flips +9 mV as well, and a shift of the other sign flips -5 mV
    twice = model.parameters(document(margins, heated_mv=margins - 12))
    assert model.step_flip_fraction(twice, temp_step=10.0) == pytest.approx(0.5, abs=1e-3)
    reverse = model.parameters(document(margins, heated_mv=margins + 6))
    assert model.step_flip_fraction(reverse, temp_step=10.0) == pytest.approx(0.5, abs=1e-3)


def test_steps_split_into_rail_and_temperature():
    print("the follower's slopes and the cells' sensitivities give back both stepped operating points")
    margins = quarters(5, 13, -5, -2)
    supply = margins + quarters(0.3, -0.1, 0.2, 0.0)
    heated = margins + quarters(-1.0, 0.5, 2.0, -0.4)
    params = model.parameters(document(margins, supply_mv=supply, heated_mv=heated))
    assert params.supply_slope == pytest.approx(np.full(16, 0.01))
    assert params.temp_slope == pytest.approx(np.full(16, -0.0002))
    assert model.shifted_margins(params, 0.1, 0.0).reshape(256) * 1e3 == pytest.approx(supply)
    assert model.shifted_margins(params, 0.0, 10.0).reshape(256) * 1e3 == pytest.approx(heated)


def test_corner_read_against_the_typical_read():
    print("a corner whose margins change sign in a quarter of the cells flips a quarter")
    typical = quarters(5, 13, -5, -5)
    corner = quarters(-5, 13, -5, -5)
    params = model.parameters(document(corner, typical_mv=typical))
    assert model.die_flip_fraction(params) == pytest.approx(0.25, abs=1e-3)
    assert model.die_key(params).sum() == 64


def test_population_flips_and_distance():
    print("10,000 dies drawn from the measured pairs")
    typical = quarters(5, 13, -5, -5)
    result = model.population(model.parameters(document(quarters(-5, 13, -5, -5), typical_mv=typical)))
    assert result.dies == 10_000
    assert result.flip_fraction == pytest.approx(0.25, abs=0.005)
    assert result.ones_fraction == pytest.approx(0.5, abs=0.005)
    assert result.inter_die_distance == pytest.approx(0.5, abs=0.005)

    # No drift, no flips; a cell drawn twice keeps its own drift
    same = model.population(model.parameters(document(typical)))
    assert same.flip_fraction == pytest.approx(0.0, abs=1e-4)


def test_noise_follows_temperature():
    print("noise of 0.30 mV at 27 C and 0.33 mV at 37 C, linear between and beyond")
    params = model.parameters(document(quarters(5, 13, -5, -5), noise_mv=0.3, heated_noise_mv=0.33))
    assert model.noise_at(params, 10.0) == pytest.approx(0.33e-3)
    assert model.noise_at(params, -20.0) == pytest.approx(0.24e-3)
    with pytest.raises(ModelError, match="noise extrapolates"):
        model.noise_at(params, -100.0)


def test_each_step_uses_its_own_gain():
    print("a colder cell with more gain and the same input-referred margin has not moved")
    margins = quarters(0.5, 1.0, -0.5, -1.0)
    params = model.parameters(document(margins, heated_mv=margins, heated_gain=5.0))
    assert model.shifted_margins(params, 0.0, 10.0).reshape(256) * 1e3 == pytest.approx(margins)


def test_missing_parameter_file_fails(tmp_path):
    print("missing parameter file")
    with pytest.raises(ModelError, match="parameter file is missing"):
        model.load(tmp_path / "model_parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    print("garbled parameter files")
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "seed": 1,')
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load(path)

    good = document(quarters(5, 13, -5, -5))
    cases = [
        (("operating_point", "gain"), None, "gain is missing or not a number"),
        (("temp_operating_point", "gain"), "4", "gain is missing or not a number"),
        (("operating_point", "noise_v"), -1e-4, "noise_v must be positive"),
        (("seed",), "1", "seed is missing or not a positive integer"),
        (("temp_step_c",), 0.0, "must not be zero"),
        (("operating_point", "v3"), [[0.3] * 16] * 15, r"v3 has shape \(15, 16\)"),
        (("operating_point", "v1"), [["x"] * 16] * 16, "v1 holds a value that is not a number"),
        (("supply_operating_point", "vvdd"), [VVDD] * 16, "does not move with the supply step"),
        (("typical", "margins_mv"), [0.1] * 255, r"margins_mv has shape \(255,\)"),
        (("typical",), None, "typical is missing"),
    ]
    for keys, value, message in cases:
        broken = copy.deepcopy(good)
        target = broken
        for key in keys[:-1]:
            target = target[key]
        if value is None:
            del target[keys[-1]]
        else:
            target[keys[-1]] = value
        path.write_text(json.dumps(broken))
        with pytest.raises(ModelError, match=message):
            model.load(path)


def test_command_reports_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "parameter file is missing" in capsys.readouterr().err
