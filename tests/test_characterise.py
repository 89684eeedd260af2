# ============================================================================
# test_characterise.py  Device fit recovery and sweep reading
# ============================================================================

import math

import numpy as np
import pytest

from dawnlog import characterise, ekv, kit
from dawnlog.kit import KitError, thermal_voltage

UT    = thermal_voltage(27)
RATIO = 2.0


def sweep_points():
    gate = np.arange(characterise.GATE_START, characterise.GATE_STOP + 1e-9, characterise.GATE_STEP)
    grids = np.meshgrid(characterise.DRAIN_STEPS, characterise.BODY_STEPS, gate, indexing="ij")
    drain, body, gate = (grid.ravel() for grid in grids)
    return gate, drain, body


def known_coefficients():
    """Threshold 0.55 V with 40 mV/V of DIBL and a body term, n 1.35, IS 600 nA."""
    coefficients = np.zeros((3, ekv.TERM_COUNT))
    nodes = np.asarray(ekv.DRAIN_NODES)
    body = len(ekv.DRAIN_NODES)
    coefficients[0, :body] = math.log(6e-7) + 0.05 * nodes
    coefficients[1, :body] = 1.35
    coefficients[1, body] = -0.1
    coefficients[2, :body] = 0.55 - 0.04 * nodes
    coefficients[2, body] = 0.45
    return coefficients


def synthetic_current(coefficients, weights, gate, drain, body, leakage=1e-15):
    return RATIO * np.exp(ekv.log_current_square(coefficients, weights, gate, drain, body, UT)) + leakage


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_a_known_device():
    gate, drain, body = sweep_points()
    coefficients = known_coefficients()
    weights = np.zeros(characterise.SHAPE_COUNT)
    current = synthetic_current(coefficients, weights, gate, drain, body)
    found, found_weights, rms, worst = characterise.fit_device(gate, drain, body, current, RATIO, UT)
    assert rms < 0.01
    assert max(worst.values()) < 0.03
    for vds, vsb in ((1.98, 0.0), (0.1, 0.8)):
        slope = ekv.bias_parameters(found, vds, vsb)[1]
        assert slope == pytest.approx(float(ekv.bias_parameters(coefficients, vds, vsb)[1]), abs=0.02)
    # Threshold and specific current trade off, so only the saturated pair is held
    threshold = ekv.bias_parameters(found, 1.98, 0.0)[2]
    assert threshold == pytest.approx(float(ekv.bias_parameters(coefficients, 1.98, 0.0)[2]), abs=0.01)


def test_fit_follows_a_bent_curve():
    """A moderate-inversion bend, as the kit's pfet_01v8 shows, lands in the shape terms."""
    gate, drain, body = sweep_points()
    coefficients = known_coefficients()
    weights = np.zeros(characterise.SHAPE_COUNT)
    weights[3] = -0.6
    current = synthetic_current(coefficients, weights, gate, drain, body)
    _, _, rms, worst = characterise.fit_device(gate, drain, body, current, RATIO, UT)
    assert rms < 0.02
    assert worst["weak"] < 0.05 and worst["moderate"] < 0.05


def test_fit_that_misses_fails():
    gate, drain, body = sweep_points()
    current = 1e-9 * (1.0 + np.sin(40 * gate) ** 2) * np.exp(gate) * (1 + drain)
    with pytest.raises(KitError):
        characterise.fit_device(gate, drain, body, current, RATIO, UT)


def test_flat_sweep_fails():
    gate, drain, body = sweep_points()
    with pytest.raises(KitError, match="too few points"):
        characterise.fit_device(gate, drain, body, np.full_like(gate, 1e-15), RATIO, UT)


def test_foot_and_left_of_it_are_dropped():
    gate, drain, body = sweep_points()
    current = synthetic_current(known_coefficients(), np.zeros(characterise.SHAPE_COUNT),
                                gate, drain, body)
    # Drain leakage rising as the gate turns off, as a pfet shows
    current = current + 1e-12 * np.exp(-4 * gate)
    keep = characterise.above_leakage(gate, drain, body, current)
    curve = (drain == 1.98) & (body == 0.0)
    foot = gate[curve][np.argmin(current[curve])]
    assert not np.any(keep & curve & (gate <= foot))
    assert np.all(current[keep & curve] > characterise.LEAKAGE_MARGIN * current[curve].min())


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12 0.0\n0.1 garbled\n")
    with pytest.raises(KitError, match="cannot be read"):
        characterise.read_sweep(path, 1)


def test_sweep_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12\n0.1 2e-12\n")
    with pytest.raises(KitError, match="columns"):
        characterise.read_sweep(path, 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(KitError):
        characterise.read_sweep(tmp_path / "absent.txt", 1)


def test_model_corners_merge_supplies():
    from dawnlog.kit import Corner
    corners = [Corner("tt", "tt", 1.8, 27), Corner("tt", "tt", 1.2, 27),
               Corner("ss_cold", "ss", 1.62, -40), Corner("ss_hot", "ss", 1.2, 85)]
    merged = kit.model_corners(corners)
    assert [(corner.process, corner.temp) for corner in merged] == [("tt", 27), ("ss", -40), ("ss", 85)]
