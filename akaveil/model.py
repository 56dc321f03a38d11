"""akaveil key model"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from akaveil.measure import COLUMNS, ROWS
from akaveil.measure import KEY_BITS as CELLS

# A stage whose output lies within this fraction of VVDD from a rail is saturated
RAIL_FRACTION = 0.1

POPULATION_DIES = 10_000
POPULATION_SEED = 20261222


class ModelError(Exception):
    """A parameter file or value that the model cannot use."""


# Cell decision

def stage_outputs(vm1, vm2, vm3, gain2, gain3, vvdd):
    """Stage-2 and stage-3 outputs from the three trip points, clipped to the rails.

    Stage k inverts around its own trip point, V_k = VM_k - A_k (V_(k-1) - VM_k).
    """
    v2 = np.clip(vm2 - gain2 * (vm1 - vm2), 0.0, vvdd)
    v3 = np.clip(vm3 - gain3 * (v2 - vm3), 0.0, vvdd)
    return v2, v3


def decision_margin(v1, v2, v3, vmid, vvdd, gain):
    """Stage-1 node's distance from the level at which the bit changes, volts. Positive reads 1.

    The latch compares the stage-3 output with VMID, so in the linear range the
    decision referred through stages 2 and 3 is (V3 - VMID) / A^2. Where stage 3
    sits on a rail, that is a lower bound, and so is the stage-1 offset
    (V1 - V2) / (1 + A) from the stage-2 trip point. The larger bound is taken,
    with the sign of V3 against VMID.
    """
    v1, v2, v3, vvdd = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (v1, v2, v3, vvdd)))
    referred = (v3 - vmid) / gain**2
    offset = (v1 - v2) / (1 + gain)
    linear = (v3 > RAIL_FRACTION * vvdd) & (v3 < (1 - RAIL_FRACTION) * vvdd)
    bound = np.sign(v3 - vmid) * np.maximum(np.abs(referred), np.abs(offset))
    return np.where(linear, referred, bound)


def ones_probability(margin, noise):
    """Probability that a read gives 1, for a margin and an rms input noise."""
    erf = np.vectorize(math.erf, otypes=[float])
    return 0.5 * (1.0 + erf(np.asarray(margin, dtype=float) / (noise * math.sqrt(2.0))))


def read_error(ones, golden):
    """Probability that one read differs from the golden bit, the noise-free decision."""
    return np.where(golden, 1.0 - ones, ones)


def native_error(ones):
    """Probability that one read differs from the cell's likelier value."""
    return np.minimum(ones, 1.0 - ones)


# Supply and temperature

def shifted_margins(params, supply_step, temp_step):
    """Margins after a supply step (V) and a temperature step (C) at this corner.

    The follower moves the column's rail by dVVDD = s_V dV + s_T dT. A cell's
    margin moves with its rail by k_V and with temperature alone by k_T, both
    taken from the operating points at one supply and one temperature step.
    """
    rail = params.supply_slope * supply_step + params.temp_slope * temp_step
    return params.margins + params.rail_sensitivity * rail[np.newaxis, :] + params.temp_sensitivity * temp_step


def noise_at(params, temp_step):
    """Input-referred noise after a temperature step, linear between the two one-cell benches."""
    noise = params.noise + (params.temp_noise - params.noise) * temp_step / params.temp_step
    if noise <= 0:
        raise ModelError(f"the noise extrapolates to {noise:.3g} V at a step of {temp_step:g} C")
    return noise


# Parameters

@dataclass
class Parameters:
    corner: str
    seed: int
    vdd: float
    temp: float
    temp_step: float
    gain: float
    noise: float
    temp_noise: float
    vmid: float
    margins: np.ndarray
    supply_slope: np.ndarray
    temp_slope: np.ndarray
    rail_sensitivity: np.ndarray
    temp_sensitivity: np.ndarray
    typical_margins: np.ndarray
    typical_noise: float


def _number(document, name, where, positive=False):
    value = document.get(name) if isinstance(document, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {name} is missing or not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where}: {name} must be positive, got {value!r}")
    return float(value)


def _array(document, name, shape, where):
    value = document.get(name) if isinstance(document, dict) else None
    if value is None:
        raise ModelError(f"{where}: {name} is missing")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {name} holds a value that is not a number") from None
    if array.shape != shape:
        raise ModelError(f"{where}: {name} has shape {array.shape}, the model needs {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: {name} holds values that are not finite")
    return array


def _operating_point(document, name, where):
    point = document.get(name)
    if not isinstance(point, dict):
        raise ModelError(f"{where}: {name} is missing or not an object")
    inner = f"{where}: {name}"
    return {"v1": _array(point, "v1", (ROWS, COLUMNS), inner), "v2": _array(point, "v2", (ROWS, COLUMNS), inner),
            "v3": _array(point, "v3", (ROWS, COLUMNS), inner), "vvdd": _array(point, "vvdd", (COLUMNS,), inner),
            "vmid": _number(point, "vmid", inner), "gain": _number(point, "gain", inner, positive=True),
            "noise": _number(point, "noise_v", inner, positive=True)}


def _margins(point):
    """Each cell's margin at one operating point, with the stage gain of the one-cell bench there."""
    return decision_margin(point["v1"], point["v2"], point["v3"], point["vmid"], point["vvdd"][np.newaxis, :],
                           point["gain"])


def parameters(document, where="parameters"):
    """Model parameters from the document that the macro bench writes."""
    if not isinstance(document, dict):
        raise ModelError(f"{where}: the parameters must be a JSON object")
    corner = document.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{where}: corner is missing or not a name: {corner!r}")
    seed = document.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ModelError(f"{where}: seed is missing or not a positive integer: {seed!r}")
    vdd = _number(document, "vdd", where, positive=True)
    temp = _number(document, "temp", where)
    supply_step = _number(document, "supply_step_v", where)
    temp_step = _number(document, "temp_step_c", where)
    if supply_step == 0 or temp_step == 0:
        raise ModelError(f"{where}: supply_step_v and temp_step_c must not be zero")

    # Margins at the corner and at one supply and one temperature step
    base = _operating_point(document, "operating_point", where)
    supply = _operating_point(document, "supply_operating_point", where)
    heated = _operating_point(document, "temp_operating_point", where)
    margins = _margins(base)
    supply_rail = supply["vvdd"] - base["vvdd"]
    temp_rail = heated["vvdd"] - base["vvdd"]
    if np.any(supply_rail == 0):
        raise ModelError(f"{where}: a column's VVDD does not move with the supply step")
    rail_sensitivity = (_margins(supply) - margins) / supply_rail[np.newaxis, :]
    temp_sensitivity = (_margins(heated) - margins - rail_sensitivity * temp_rail[np.newaxis, :]) / temp_step

    # Typical read of the same die
    typical = document.get("typical")
    if not isinstance(typical, dict):
        raise ModelError(f"{where}: typical is missing or not an object (run make enroll)")
    typical_margins = _array(typical, "margins_mv", (CELLS,), f"{where}: typical").reshape(ROWS, COLUMNS) * 1e-3
    typical_noise = _number(typical, "noise_mv", f"{where}: typical", positive=True) * 1e-3

    return Parameters(corner=corner, seed=seed, vdd=vdd, temp=temp, temp_step=temp_step, gain=base["gain"],
                      noise=base["noise"], temp_noise=heated["noise"], vmid=base["vmid"],
                      margins=margins, supply_slope=supply_rail / supply_step, temp_slope=temp_rail / temp_step,
                      rail_sensitivity=rail_sensitivity, temp_sensitivity=temp_sensitivity,
                      typical_margins=typical_margins, typical_noise=typical_noise)


def load(path):
    """Read a parameter file."""
    try:
        document = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ModelError(f"{path}: the parameter file is missing") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: the parameter file is not valid JSON ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error})") from None
    return parameters(document, str(path))


# Predictions on the simulated die

def _flip_fraction(params, golden, supply_step, temp_step):
    ones = ones_probability(shifted_margins(params, supply_step, temp_step), noise_at(params, temp_step))
    return float(np.mean(read_error(ones, golden)))


def die_flip_fraction(params, supply_step=0.0, temp_step=0.0):
    """Expected fraction of bits that differ from the typical read's golden key.

    The golden key is the noise-free decision at the typical corner, as an
    enrolment that votes over many reads would store it.
    """
    return _flip_fraction(params, params.typical_margins > 0, supply_step, temp_step)


def step_flip_fraction(params, supply_step=0.0, temp_step=0.0):
    """Expected fraction of bits that differ from this corner's golden key after a step."""
    return _flip_fraction(params, params.margins > 0, supply_step, temp_step)


def die_native_error(params):
    """Expected bit error of repeated reads at this corner against each cell's likelier value."""
    return float(np.mean(native_error(ones_probability(params.margins, params.noise))))


def die_key(params):
    """The key that the margins decide, row by row, bit c of row r is cell (r, c)."""
    return (params.margins > 0).astype(int).reshape(CELLS)


# Predictions over many dies

@dataclass
class Population:
    flip_fraction: float
    native_error: float
    ones_fraction: float
    inter_die_distance: float
    dies: int


def population(params, dies=POPULATION_DIES, seed=POPULATION_SEED):
    """Flip fraction, bit error and inter-die Hamming distance over many dies.

    Each cell of a new die draws its typical and corner margins as one pair from
    the pairs measured on the simulated die, so that a cell's drift between the
    corners goes with it. The die's golden key is the sign of its typical
    margins, and the read at the corner adds its own noise.
    """
    generator = np.random.default_rng(seed)
    typical = params.typical_margins.reshape(CELLS)
    corner = params.margins.reshape(CELLS)
    picks = generator.integers(0, CELLS, size=(dies, CELLS))
    golden = typical[picks] > 0
    corner_reads = generator.standard_normal((dies, CELLS)) * params.noise + corner[picks] > 0
    flip = float(np.mean(golden != corner_reads))
    native = float(np.mean(native_error(ones_probability(corner[picks], params.noise))))

    # Average the Hamming distance of the golden keys over every pair of dies, bit by bit
    ones = np.count_nonzero(golden, axis=0).astype(float)
    pairs = dies * (dies - 1) / 2
    distance = float(np.mean(ones * (dies - ones) / pairs))
    return Population(flip_fraction=flip, native_error=native, ones_fraction=float(np.mean(golden)),
                      inter_die_distance=distance, dies=dies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predict the key's errors from a macro bench's parameter file.")
    parser.add_argument("parameters", help="model_parameters.json written by the macro bench")
    args = parser.parse_args(argv)
    try:
        params = load(args.parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: corner {params.corner}, seed {params.seed}")
    print(f"model_flip_pct = {100 * die_flip_fraction(params):.3f}")
    print(f"model_native_ber_pct = {100 * die_native_error(params):.4f}")
    result = population(params)
    print(f"population_flip_pct = {100 * result.flip_fraction:.3f}")
    print(f"inter_die_hd_pct = {100 * result.inter_die_distance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
