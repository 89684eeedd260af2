# ============================================================================
# test_hand_comparison.py  Predicted load slope against ngspice
# ============================================================================

import math

import pytest

from dawnlog import kit, pixel
from dawnlog.kit import PREFIX, deck_header, run_ngspice

CURRENTS = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)


def swept_levels(corner, size, folder):
    """Gate voltage of the diode-connected load at each current, from ngspice."""
    lines = ["* load slope hand comparison", deck_header(corner),
             f"iload 0 log {CURRENTS[0]:g}",
             f"xload log log 0 0 {PREFIX}nfet_01v8 w={size['w'] * size['nf']:g} l={size['l']:g}",
             ".control"]
    for index, current in enumerate(CURRENTS):
        lines += [f"alter iload dc = {current:g}", "op", f"echo level_{index} = $&v(log)"]
    lines += [".endc", ".end"]
    figures = run_ngspice("\n".join(lines) + "\n", folder, "load")
    return [figures[f"level_{index}"] for index in range(len(CURRENTS))]


def test_load_slope_against_ngspice(tmp_path, sized, corners, ngspice):
    result = sized()
    corner = next(corner for corner in corners if corner.name == "tt")
    size = result.sizes["MN2"]
    simulated = swept_levels(corner, size, tmp_path)
    simulated_slopes = [b - a for a, b in zip(simulated, simulated[1:])]

    from dawnlog import design, models
    from conftest import TABLE, write_design
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path)), corners, models.load(TABLE))
    sizer.sizes["MN2"] = size
    predicted = [sizer.block.gate_voltage("MN2", "tt", current) for current in CURRENTS]
    predicted_slopes = [b - a for a, b in zip(predicted, predicted[1:])]

    # Hand figure for the weak-inversion decades, n UT ln 10
    slope = sizer.block.diode_slope("MN2", "tt", CURRENTS[1])
    hand = slope * corner.ut * math.log(10)
    assert 0.07 < hand < 0.10

    for low_decade, (model, spice) in enumerate(zip(predicted_slopes, simulated_slopes)):
        assert model == pytest.approx(spice, rel=0.10), f"decade {low_decade}"
    for spice in simulated_slopes[:3]:
        assert spice == pytest.approx(hand, rel=0.10)


# ----------------------------------------------------------------------------
# Load inversion coefficient from gm/ID, against ngspice
# ----------------------------------------------------------------------------

STEP = 1e-3                               # V of gate step for d ln I / dV


def log_slopes(corner, size, currents, folder):
    """d ln I / d VGS of the saturated load at the diode level of each current."""
    device = f"{PREFIX}nfet_01v8 w={size['w'] * size['nf']:g} l={size['l']:g} nf={size['nf']}"
    lines = ["* load gm/ID comparison", deck_header(corner)]
    for index, current in enumerate(currents):
        lines += [f"i{index} 0 log{index} {current:g}",
                  f"xdiode{index} log{index} log{index} 0 0 {device}",
                  f"edrain{index} d{index} 0 log{index} 0 1",
                  f"egate{index} g{index} 0 log{index} 0 1",
                  f"vstep{index} gh{index} g{index} {STEP:g}",
                  f"vlow{index} d{index} dl{index} 0",
                  f"vhigh{index} d{index} dh{index} 0",
                  f"xlow{index} dl{index} g{index} 0 0 {device}",
                  f"xhigh{index} dh{index} gh{index} 0 0 {device}"]
    lines.append(".control\nop")
    for index in range(len(currents)):
        lines += [f"let slope_{index} = ln(i(vhigh{index}) / i(vlow{index})) / {STEP:g}",
                  f"echo slope_{index} = $&slope_{index}"]
    lines += [".endc", ".end"]
    figures = run_ngspice("\n".join(lines) + "\n", folder, "gmid")
    return [figures[f"slope_{index}"] for index in range(len(currents))]


def test_load_inversion_level_against_ngspice(tmp_path, sized, corners, ngspice):
    """IC = ((2 / (gm n UT / I) - 1)^2 - 1) / 4, with n from the slope four decades down."""
    from dawnlog import ekv
    from conftest import budget
    result = sized()
    corner = next(corner for corner in corners if corner.name == "ss_cold")
    current = result.biases["largest_load_a"]
    top, weak = log_slopes(corner, result.sizes["MN2"], (current, current * 1e-4), tmp_path)
    slope_factor = 1.0 / (weak * corner.ut)
    simulated = ekv.level_from_efficiency(top * slope_factor * corner.ut)
    assert 1.3 < slope_factor < 1.6
    assert budget(result, "load_ic", "ss_cold").value == pytest.approx(simulated, rel=0.1)


# ----------------------------------------------------------------------------
# Reference switch leak into LOG, against ngspice
# ----------------------------------------------------------------------------

LEAK_FACTOR = 1.25                       # model over ngspice, either way


def switch_leak(corner, size, level, folder):
    """Current from REF at VDD through the off MN3 into LOG held at its level."""
    device = f"{PREFIX}nfet_01v8 w={size['w'] * size['nf']:g} l={size['l']:g} nf={size['nf']}"
    lines = ["* reference switch leak comparison", deck_header(corner),
             f"vref ref 0 {corner.vdd:g}",
             f"vlog log 0 {level:.6g}",
             f"xswitch ref 0 log 0 {device}",
             ".control", "op", "echo leak = $&i(vlog)", ".endc", ".end"]
    return run_ngspice("\n".join(lines) + "\n", folder, "leak")["leak"]


def test_reference_switch_leak_against_ngspice(tmp_path, sized, corners, ngspice):
    result = sized()
    corner = next(corner for corner in corners if corner.name == "ff_hot")
    figures = result.figures["ff_hot"]
    simulated = switch_leak(corner, result.sizes["MN3"], figures["log_levels_v"][0], tmp_path)
    assert 0.1e-12 < simulated < 10e-12
    assert 1 / LEAK_FACTOR < figures["leakage_a"] / simulated < LEAK_FACTOR


# ----------------------------------------------------------------------------
# REF in the reference phase
# ----------------------------------------------------------------------------

REFERENCE_TOLERANCE = 0.03      # V on REF, a tenth of the margin's smallest useful step


def reference_level(corner, size, log, current, folder):
    """REF with MN3 on, its source held at LOG's reference level, carrying the current."""
    lines = ["* reference switch drop", deck_header(corner),
             f"vlog log 0 {log:g}",
             f"vgate gate 0 {corner.vdd:g}",
             f"iref 0 ref {current:g}",
             f"xmn3 ref gate log 0 {PREFIX}nfet_01v8 w={size['w']:g} l={size['l']:g}",
             ".control", "op", "echo ref_level = $&v(ref)", ".endc", ".end"]
    return run_ngspice("\n".join(lines) + "\n", folder, "reference")["ref_level"]


@pytest.mark.parametrize("name", ["ss_cold", "tt"])
def test_reference_drive_against_ngspice(tmp_path, table, corners, name, ngspice):
    from dawnlog import design, ekv
    from conftest import write_design
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path)), corners, table)
    sizer.size()
    front, block = sizer.front, sizer.block
    corner = block.corners[name]
    log = front.log_reference(name)
    simulated = reference_level(corner, block.sizes["MN3"], log, front.reference_total,
                                tmp_path / name)
    segment = block.inversion_level("MP1", name, front.reference_segment, 1.0)
    saturation = ekv.saturation_voltage(segment, corner.ut)
    predicted_reference = corner.vdd - saturation - front.reference_drive(name)
    assert log < simulated < corner.vdd
    assert predicted_reference == pytest.approx(simulated, abs=REFERENCE_TOLERANCE)


# ----------------------------------------------------------------------------
# Mirror ratios at the skewed corners, against ngspice
# ----------------------------------------------------------------------------

MIRROR_TOLERANCE = 0.015                  # of the simulated ratio

# Corners whose ratio misses, to the reason
MIRROR_MISSES = {}
MIRROR_CORNERS = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MIRROR_MISSES[name])
                               if name in MIRROR_MISSES else ())
                  for name in ("tt", "ss_cold", "ff_hot", "sf", "fs")]


def simulated_mirrors(corner, sizes, master_current, folder):
    """MLOAD and MSRC over MBIAS with the sizes as built, drains 1 V below VDD."""
    lines = ["* mirror ratio comparison", deck_header(corner),
             f"vdd vdd 0 {corner.vdd:g}",
             f"vdrain d 0 {corner.vdd - 1.0:g}",
             f"ibias bias 0 {master_current:g}"]
    for name, drain in (("MBIAS", "bias"), ("MLOAD", "dload"), ("MSRC", "dsrc")):
        size = sizes[name]
        lines.append(f"x{name.lower()} {drain} bias vdd vdd {PREFIX}pfet_01v8 "
                     f"w={size['w'] * size['nf']:g} l={size['l']:g} nf={size['nf']}")
    lines += ["vload dload d 0", "vsrc dsrc d 0", ".control", "op",
              f"let load = i(vload) / {master_current:g}",
              f"let source = i(vsrc) / {master_current:g}",
              "echo MLOAD = $&load", "echo MSRC = $&source", ".endc", ".end"]
    return run_ngspice("\n".join(lines) + "\n", folder, "mirrors")


@pytest.fixture(scope="module")
def mirror_sizing(tmp_path_factory, table, corners):
    from dawnlog import design
    from conftest import write_design
    return pixel.size(design.load(write_design(tmp_path_factory.mktemp("mirrors"))), corners, table)


@pytest.mark.parametrize("name", MIRROR_CORNERS)
def test_mirror_ratios_against_ngspice(tmp_path, mirror_sizing, corners, ngspice, name):
    result = mirror_sizing
    corner = next(corner for corner in corners if corner.name == name)
    simulated = simulated_mirrors(corner, result.sizes, result.biases["ibias_a"], tmp_path)
    predicted = result.figures[name]["mirror_ratios"]
    for mirror in ("MLOAD", "MSRC"):
        assert predicted[mirror] == pytest.approx(simulated[mirror], rel=MIRROR_TOLERANCE), mirror
