# ============================================================================
# test_models.py  Device evaluation, blending and range errors
# ============================================================================

import math

import numpy as np
import pytest

from dawnlog import ekv, models
from dawnlog.kit import Corner, thermal_voltage

from conftest import CASES, constant_fit, synthetic_table

TT      = Corner("tt", "tt", 1.8, 27)
SS_COLD = Corner("ss_cold", "ss", 1.62, -40)
UT      = thermal_voltage(27)


@pytest.fixture(scope="module")
def table():
    return synthetic_table()


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vgs, vds", [(0.2, 1.0), (0.5, 0.05), (0.9, 0.3), (1.5, 1.8)])
def test_constant_fit_is_plain_ekv(table, vgs, vds):
    device = table.device("nfet_01v8", 5.0, 1.0, TT, fingers=2)
    expected = ekv.drain_current(vgs, 5e-7, 1.4, 0.5, UT, ratio=10.0, vds=vds)
    assert device.current(vgs, vds) == pytest.approx(float(expected), rel=1e-9)


def test_reversed_drain_swaps_terminals(table):
    device = table.device("nfet_01v8", 0.42, 0.15, TT)
    assert device.current(0.6, -0.1, 0.2) == pytest.approx(-device.current(0.7, 0.1, 0.1), rel=1e-12)


@pytest.mark.parametrize("current", [1e-11, 1e-8, 1e-5])
def test_gate_voltage_inverts_current(table, current):
    device = table.device("pfet_01v8_lvt", 1.3, 0.5, TT)
    vgs = device.gate_voltage(current, 0.9)
    assert device.current(vgs, 0.9) == pytest.approx(current, rel=1e-5)
    diode = device.gate_voltage(current)
    assert device.current(diode, diode) == pytest.approx(current, rel=1e-5)


def test_current_beyond_the_gate_range_fails(table):
    device = table.device("nfet_01v8", 0.42, 0.15, TT)
    with pytest.raises(models.ModelError, match="cannot carry"):
        device.gate_voltage(1.0)


def test_transconductance_in_weak_inversion(table):
    """gm n UT / I tends to one far below threshold."""
    device = table.device("nfet_01v8", 1.0, 1.0, TT)
    vgs = device.gate_voltage(1e-10, 1.0)
    assert device.transconductance(vgs, 1.0) * 1.4 * UT / 1e-10 == pytest.approx(1.0, rel=0.01)


# ----------------------------------------------------------------------------
# Blending between fitted sizes
# ----------------------------------------------------------------------------

def two_length_table():
    fits = [constant_fit("nfet_01v8", width, 0.15, "tt", 27.0, 8e-7, 1.5, 0.6)
            for width in (0.42, 5.0)]
    fits += [constant_fit("nfet_01v8", width, 1.0, "tt", 27.0, 4e-7, 1.3, 0.5)
             for width in (0.42, 5.0)]
    model = models.Model((-0.5, 1.98), 1.98, 1.6, (1.0, 1.4, 1.98))
    return models.Table(fits=fits, detectors={}, model=model)


@pytest.mark.parametrize("order", [1, -1])
def test_blend_is_linear_in_inverse_length(order):
    table = two_length_table()
    middle = 2.0 / (1.0 / 0.15 + 1.0)
    device = table.device("nfet_01v8", 0.42, middle, TT)
    short = table.device("nfet_01v8", 0.42, 0.15, TT)
    long = table.device("nfet_01v8", 0.42, 1.0, TT)
    points = [(0.3, 1.0), (0.8, 0.2)][::order]
    for vgs, vds in points:
        expected = 0.5 * (short.log_current_square(vgs, vds, 0.0) + long.log_current_square(vgs, vds, 0.0))
        assert device.log_current_square(vgs, vds, 0.0) == pytest.approx(float(expected), abs=1e-12)
    specific, slope, threshold = device.parameters(1.0)
    assert slope == pytest.approx(1.4)
    assert specific == pytest.approx(math.sqrt(8e-7 * 4e-7))


def test_off_current_scales_with_width_and_fingers(table):
    one = table.device("nfet_01v8", 0.42, 1.0, TT).off_current(1.98)
    four = table.device("nfet_01v8", 0.42, 1.0, TT, fingers=4).off_current(1.98)
    assert one == pytest.approx(0.42e-15)
    assert four == pytest.approx(4 * one)


def test_refusals_follow_the_blended_fits():
    fits = [constant_fit("pfet_01v8_hvt", width, length, "ss", -40.0, 3e-7, 1.5, 0.9)
            for length in (0.15, 1.0) for width in (0.42, 5.0)]
    fits[0] = models.Fit(**{**fits[0].__dict__, "refused": "bin out of range"})
    table = models.Table(fits=fits, detectors={},
                         model=models.Model((-0.5, 1.98), 1.98, 1.6, (1.0, 1.4, 1.98)))
    assert table.device("pfet_01v8_hvt", 0.42, 0.15, SS_COLD).refusals
    assert table.device("pfet_01v8_hvt", 0.42, 0.5, SS_COLD).refusals
    assert not table.device("pfet_01v8_hvt", 0.42, 1.0, SS_COLD).refusals


# ----------------------------------------------------------------------------
# Sizes, biases and corners outside the table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, length, fingers, message", [
    (0.42, 10.0, 1, "length 10 um is outside the fitted range"),
    (0.42, 0.1,  1, "length 0.1 um is outside the fitted range"),
    (6.0,  1.0,  1, "finger width 6 um is outside the fitted range"),
    (0.3,  1.0,  1, "finger width 0.3 um is outside the fitted range"),
    (1.0,  1.0,  1.5, "whole number of fingers"),
])
def test_size_outside_the_fit_fails(table, width, length, fingers, message):
    with pytest.raises(models.ModelError, match=message):
        table.device("nfet_01v8", width, length, TT, fingers)


@pytest.mark.parametrize("vgs, vds, vsb, message", [
    (2.1,  1.0, 0.0, "gate voltage"),
    (-0.6, 1.0, 0.0, "gate voltage"),
    (0.5,  2.1, 0.0, "drain voltage"),
    (0.5,  1.0, 1.7, "source-body voltage"),
    (0.5,  1.0, -0.2, "source-body voltage"),
])
def test_bias_outside_the_sweeps_fails(table, vgs, vds, vsb, message):
    device = table.device("nfet_01v8", 1.0, 1.0, TT)
    with pytest.raises(models.ModelError, match=message):
        device.current(vgs, vds, vsb)


def test_off_current_outside_its_drains_fails(table):
    with pytest.raises(models.ModelError, match="tabulated"):
        table.device("nfet_01v8", 1.0, 1.0, TT).off_current(0.5)


def test_table_without_corner_fails():
    table = models.load(CASES / "table_tt_only.toml")
    assert table.device("nfet_01v8", 1.0, 1.5, TT).current(0.7, 1.0) > 0
    with pytest.raises(models.ModelError, match="no fit of nfet_01v8 at ss -40 C"):
        table.device("nfet_01v8", 1.0, 1.5, SS_COLD)


def test_table_of_another_model_fails():
    with pytest.raises(models.ModelError, match="another model"):
        models.load(CASES / "table_other_model.toml")


# ----------------------------------------------------------------------------
# Multi-finger fits
# ----------------------------------------------------------------------------

def finger_table(finger_specific, fingers=10):
    """The synthetic table with one pfet_01v8 1/1 um fit at a finger count, at tt."""
    table = synthetic_table()
    finger = models.Fit(**{**constant_fit("pfet_01v8", 1.0, 1.0, "tt", 27.0, finger_specific,
                                          1.4, 0.5, off=2e-15).__dict__,
                           "fingers": fingers,
                           "off_current": (2e-15 * fingers,) * 3})
    fits = [fit for grid in table.grids.values() for fit in grid.values()] + [finger]
    return models.Table(fits=fits, detectors={}, model=table.model)


@pytest.mark.parametrize("finger_specific", [2.5e-7, 1e-6])
def test_finger_fit_replaces_the_blend(finger_specific):
    table = finger_table(finger_specific)
    own = table.device("pfet_01v8", 1.0, 1.0, TT, 10)
    assert own.own_fingers
    expected = 10 * finger_specific * ekv.interpolation((0.9 - 0.5) / (1.4 * UT))
    assert own.current(0.9, 1.98) == pytest.approx(float(expected), rel=0.02)
    blended = table.device("pfet_01v8", 1.0, 1.0, TT, 9)
    assert not blended.own_fingers
    assert blended.current(0.9, 1.98) == pytest.approx(
        9 * table.device("pfet_01v8", 1.0, 1.0, TT).current(0.9, 1.98))


def test_finger_fit_only_at_its_own_corner_kind_and_size():
    table = finger_table(1e-6)
    assert not table.device("pfet_01v8", 1.0, 1.0, SS_COLD, 10).own_fingers
    assert not table.device("pfet_01v8_lvt", 1.0, 1.0, TT, 10).own_fingers
    assert not table.device("pfet_01v8", 1.01, 1.0, TT, 10).own_fingers
    assert not table.device("pfet_01v8", 1.0, 1.0, TT, 1).own_fingers
    assert table.device("pfet_01v8", 1.0 + 1e-6, 1.0, TT, 10).own_fingers


def test_finger_fit_off_current_is_of_all_fingers():
    table = finger_table(1e-6)
    assert table.device("pfet_01v8", 1.0, 1.0, TT, 10).off_current(1.98) == pytest.approx(20e-15)


def test_repeated_finger_fit_fails():
    table = finger_table(1e-6)
    fits = [fit for grid in table.grids.values() for fit in grid.values()]
    fits += list(table.finger_fits.values()) * 2
    with pytest.raises(models.ModelError, match="two fits of pfet_01v8 1/1 um nf 10"):
        models.Table(fits=fits, detectors={}, model=table.model)


FINGER_ROW = '''
[[fit]]
kind        = "nfet_01v8"
width       = 1
length      = 1
fingers     = 4
process     = "tt"
temp        = 27
log_is      = [-14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, 0, 0, 0]
slope       = [1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 0, 0, 0]
threshold   = [0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0, 0, 0]
shape       = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
off_current = [4e-15, 4.8e-15, 6e-15]
'''


def test_table_reads_a_finger_fit(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text((CASES / "table_tt_only.toml").read_text() + FINGER_ROW)
    table = models.load(path)
    assert table.device("nfet_01v8", 1.0, 1.0, TT, 4).own_fingers
    assert not table.device("nfet_01v8", 1.0, 1.0, TT, 3).own_fingers


@pytest.mark.parametrize("value", ["0", "1.5", "true", '"four"'])
def test_table_with_a_garbled_finger_count_fails(tmp_path, value):
    path = tmp_path / "table.toml"
    path.write_text((CASES / "table_tt_only.toml").read_text()
                    + FINGER_ROW.replace("fingers     = 4", f"fingers     = {value}"))
    with pytest.raises(models.ModelError, match="cannot be read.*fingers"):
        models.load(path)
