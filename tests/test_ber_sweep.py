"""Model sweep tests."""

import numpy as np
import pytest

from akaveil import ber_sweep, model
from tests.test_model import document, quarters


def test_slope_per_step_known_rate():
    print("0.3% at the typical point and 0.12% more per 10 C on either side")
    offsets = [-20, -10, 0, 10, 30]
    errors = [0.3 + 0.12 * abs(offset) / 10 for offset in offsets]
    assert ber_sweep.slope_per_step(offsets, errors, 10.0) == pytest.approx(0.12)
    assert ber_sweep.slope_per_step(offsets, errors, 5.0) == pytest.approx(0.06)
    with pytest.raises(model.ModelError, match="typical point exactly once"):
        ber_sweep.slope_per_step([10, 20], [0.4, 0.5], 10.0)


def test_sweep_takes_the_worst_in_both_orders():
    print("a margin shift with temperature of either sign gives the same worst error")
    margins = quarters(0.2, 13, -5, -9)
    for shift in (-0.3, 0.3):
        params = model.parameters(document(margins, heated_mv=margins + shift, noise_mv=0.2))
        result = ber_sweep.sweep(params)
        temps = result["ber_by_temperature_pct"]
        assert result["worst_ber_pct"] == pytest.approx(max(list(temps.values())
                                                            + list(result["ber_by_supply_pct"].values())))
        assert result["worst_ber_pct"] > result["ber_by_temperature_pct"]["30"]
    assert result["ber_per_10c_pct"] > 0


def test_sweep_refuses_another_corner():
    params = model.parameters(dict(document(quarters(5, 13, -5, -5)), corner="ss_cold"))
    with pytest.raises(model.ModelError, match="starts from the typical corner"):
        ber_sweep.sweep(params)


def test_verdicts_compare_with_the_bounds():
    result = {"worst_ber_pct": 4.9, "native_ber_pct": 0.31, "ber_per_10c_pct": 0.1, "ber_per_100mv_pct": 0.05,
              "inter_die_hd_pct": 49.9}
    verdict = {name: met for name, _, _, met in ber_sweep.verdicts(result)}
    assert verdict == {"worst_ber_pct": True, "native_ber_pct": False, "ber_per_10c_pct": True,
                       "ber_per_100mv_pct": True, "inter_die_hd_pct": True}
    assert np.isclose(ber_sweep.PAPER["ber_per_10c_pct"], 0.12)
