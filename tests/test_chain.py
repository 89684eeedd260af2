# ============================================================================
# test_chain.py  Weak-inversion slope prediction against hand figures
# ============================================================================

import math
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

from dawnlog import design, kit, pixel
from dawnlog.chain import Chain

from conftest import synthetic_table, write_design

SPECIFIC  = 5e-7
SLOPE     = 1.4
THRESHOLD = 0.5
LOAD      = {"w": 5.0, "l": 1.0, "nf": 14}


def synthetic_chain(corners):
    table = synthetic_table(SPECIFIC, SLOPE, THRESHOLD)
    by_name = {corner.name: corner for corner in corners}
    block = SimpleNamespace(
        table=table,
        model=lambda device, corner: table.device("nfet_01v8", LOAD["w"], LOAD["l"],
                                                  by_name[corner], LOAD["nf"]))
    return Chain(block, None, None, None)


def hand_level(current, ut):
    """V of a diode on I = IS W/L exp((V - VT) / (n UT)) (1 - exp(-V / UT))."""
    ratio = LOAD["w"] * LOAD["nf"] / LOAD["l"]
    law = lambda v: (math.log(SPECIFIC * ratio) + (v - THRESHOLD) / (SLOPE * ut)
                     + math.log(-math.expm1(-v / ut)) - math.log(current))
    return brentq(law, 1e-6, 1.5, xtol=1e-9)


# ----------------------------------------------------------------------------
# The law in closed form
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ff_hot", "ss_cold"])
def test_levels_follow_the_diode_law_in_closed_form(corners, name):
    chain = synthetic_chain(corners)
    ut = kit.thermal_voltage({corner.name: corner for corner in corners}[name].temp)
    currents = [1e-11 * 10 ** step for step in range(5)]
    levels = chain.log_levels(name, currents)
    # The anchor's EKV curve lies up to 0.3 % in current off the asymptote
    for current, level in zip(currents, levels):
        assert level == pytest.approx(hand_level(current, ut), abs=3e-4)


def test_drain_term_flattens_the_dark_decade(corners):
    chain = synthetic_chain(corners)
    ut = kit.thermal_voltage(85.0)
    levels = chain.log_levels("ff_hot", [1e-11 * 10 ** step for step in range(6)])
    ideal = SLOPE * ut * math.log(10.0)
    # Within a few UT of VSS the reverse current eats into each step
    assert levels[0] < ut
    assert levels[1] - levels[0] < 0.8 * ideal
    assert levels[5] - levels[4] == pytest.approx(ideal, rel=0.01)


# ----------------------------------------------------------------------------
# The sized pixel
# ----------------------------------------------------------------------------

def sized_chain(tmp_path, table, corners, extra=""):
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path, extra)), corners, table)
    sizer.size()
    sizer.evaluate()
    return sizer


def test_middle_decade_is_n_ut_ln_ratio(tmp_path, table, corners):
    sizer = sized_chain(tmp_path, table, corners)
    chain = sizer.chain
    currents = chain.load_currents("tt")
    levels = chain.log_levels("tt", currents)
    device = sizer.block.model("MN2", "tt")
    middle = 0.5 * (levels[2] + levels[3])
    slope = device.parameters(middle, 0.0)[1]
    hand = slope * device.ut * math.log(currents[3] / currents[2])
    assert levels[3] - levels[2] == pytest.approx(hand, rel=0.05)


def test_outputs_fall_as_light_rises(tmp_path, table, corners):
    sizer = sized_chain(tmp_path, table, corners)
    for name in sizer.block.corners:
        outputs = sizer.block.figures[name]["slope_output_levels_v"]
        assert all(later < earlier for earlier, later in zip(outputs, outputs[1:]))
        assert all(step > 0 for step in sizer.block.figures[name]["slope_decades_mv"])


def test_strong_inversion_load_keeps_the_weak_law(tmp_path, table, corners):
    extra = "[device.MN2]\nw = 0.42\nl = 8.0\nnf = 1\n"
    sizer = sized_chain(tmp_path, table, corners, extra)
    chain = sizer.chain
    currents = chain.load_currents("tt")
    levels = chain.log_levels("tt", currents)
    device = sizer.block.model("MN2", "tt")
    slope = device.parameters(levels[4], 0.0)[1]
    hand = slope * device.ut * math.log(currents[4] / currents[3])
    assert levels[4] - levels[3] == pytest.approx(hand, rel=0.10)
    full = device.gate_voltage(currents[4]) - device.gate_voltage(currents[3])
    assert full > 1.3 * (levels[4] - levels[3])
