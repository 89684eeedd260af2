# ============================================================================
# test_sizing.py  Pixel sizing budgets at and past their limits
# ============================================================================

import pytest
from scipy.optimize import brentq

from dawnlog import block, design, front, pixel

from conftest import budget, synthetic_detector, synthetic_table, write_design

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")


def fixed(device, width, length, fingers=1):
    return f"\n[device.{device}]\nw  = {width:.6f}\nl  = {length:g}\nnf = {fingers}\n"


# ----------------------------------------------------------------------------
# Load inversion coefficient, limit 0.1
# ----------------------------------------------------------------------------

def load_size(total, length):
    count = pixel.fingers(total)["nf"]
    return {"w": total / count, "l": length, "nf": count}


@pytest.mark.parametrize("ic, met", [(0.0995, True), (0.1005, False)])
def test_load_ic_edge(sized, tmp_path, corners, table, ic, met):
    first = sized()
    length = first.sizes["MN2"]["l"]
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path)), corners, table)
    sizer.front.size_detector()

    def worst_ic(total):
        return max(sizer.front.load_ic(corner, load_size(total, length)) for corner in CORNERS)

    total = brentq(lambda total: worst_ic(total) - ic, 2.0, 200.0, xtol=1e-9)
    size = load_size(total, length)
    result = sized(fixed("MN2", size["w"], length, size["nf"]))
    worst = max((budget(result, "load_ic", corner) for corner in CORNERS), key=lambda b: b.value)
    assert worst.value == pytest.approx(ic, rel=1e-4)
    assert worst.met is met
    assert any(w.startswith("load_ic broken") for w in result.warnings) is not met


def test_first_sizing_sets_load_at_limit(sized):
    result = sized()
    values = [budget(result, "load_ic", corner).value for corner in CORNERS]
    assert max(values) <= 0.1
    assert max(values) > 0.09


# ----------------------------------------------------------------------------
# Headroom 0.1 V and chain swing 216 mV, both checked at ss_cold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, target", [("headroom", "headroom_min"),
                                          ("chain_swing", "chain_swing_min")])
@pytest.mark.parametrize("offset, met", [(-1e-4, True), (1e-4, False)])
def test_checked_budget_edges(sized, name, target, offset, met):
    value = budget(sized(), name, "ss_cold").value
    result = sized(overrides={target: value + offset})
    assert budget(result, name, "ss_cold").met is met


# ----------------------------------------------------------------------------
# CH over Cx, limit 20
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, met", [(20.2, True), (19.8, False)])
def test_hold_ratio_edge(sized, ratio, met):
    first = sized()
    cx = max(first.figures[corner]["x_capacitance_f"] for corner in CORNERS)
    edge = block.MIM_EDGE_CAP * 4
    side = ((-edge + (edge ** 2 + 4 * block.MIM_AREA_CAP * ratio * cx) ** 0.5)
            / (2 * block.MIM_AREA_CAP))
    result = sized(fixed("CH", side, side))
    worst = min((budget(result, "hold_ratio", corner) for corner in CORNERS), key=lambda b: b.value)
    assert worst.value == pytest.approx(ratio, rel=0.01)
    assert worst.met is met


# ----------------------------------------------------------------------------
# Worst corner picks, in both orders
# ----------------------------------------------------------------------------

def strong_corner_table(strong_corner):
    """Equal fits at every corner, one corner's detector and load stronger."""
    detectors = {corner: synthetic_detector(corner, 2.0 if corner == strong_corner else 1.0)
                 for corner in CORNERS}
    return synthetic_table(corner_scale={strong_corner: 2.0}, detectors=detectors)


@pytest.mark.parametrize("strong", ["tt", "ss_cold"])
def test_largest_load_in_both_orders(tmp_path, corners, strong):
    result = pixel.size(design.load(write_design(tmp_path)), corners, strong_corner_table(strong))
    assert result.biases["largest_load_a"] == pytest.approx(200e-9)
    ic = {corner: budget(result, "load_ic", corner).value for corner in CORNERS}
    assert max(ic, key=ic.get) == strong
    assert ic[strong] == pytest.approx(0.1, rel=0.02)


# ----------------------------------------------------------------------------
# Fixed sizes and their warnings
# ----------------------------------------------------------------------------

def test_fixed_size_is_built_as_given(sized):
    result = sized(fixed("CH", 2.0, 2.0))
    assert result.sizes["CH"]["w"] == 2.0
    assert any(w.startswith("hold_ratio broken") for w in result.warnings)


@pytest.mark.parametrize("device, width, length", [("MP4", 1.0, 0.35), ("MN4", 0.6, 0.15),
                                                   ("MN5", 0.42, 0.15), ("CLOG", 5.0, 4.0)])
def test_fixed_select_and_kick_devices_build(sized, device, width, length):
    result = sized(fixed(device, width, length))
    assert result.sizes[device]["w"] == pytest.approx(width)
    assert all(name in result.sizes for name in ("MP4", "MN4", "MN5", "MN6", "CLOG"))


def test_detector_mismatch_with_table_fails(sized):
    with pytest.raises(pixel.SizingError, match="dawnlog characterise"):
        sized(fixed("PD", 3.0, 3.0))


# ----------------------------------------------------------------------------
# Reference switch length against the 0.5 pA leakage budget
# ----------------------------------------------------------------------------

def channel_leak(tmp_path, corners, table, length):
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path)), corners, table)
    sizer.front.size_detector()
    sizer.front.size_load()
    return sizer.front.channel_leak("ff_hot", {"w": 0.42, "l": length, "nf": 1}, level=0.0)


@pytest.mark.parametrize("scale, length", [(1.001, 4.0), (0.999, 8.0)])
def test_reference_switch_shortest_within_budget(sized, tmp_path, corners, table, scale, length):
    limit = channel_leak(tmp_path, corners, table, 4.0) * scale
    result = sized(overrides={"leakage_max": limit})
    assert result.sizes["MN3"]["l"] == length


def test_reference_switch_length_ignores_the_load(sized):
    strong = sized("[device.MN2]\nw = 0.42\nl = 8.0\nnf = 1\n")
    assert strong.sizes["MN3"] == sized().sizes["MN3"]


def test_reference_switch_least_leak_when_none_fits(sized):
    result = sized(overrides={"leakage_max": 1e-15})
    assert result.sizes["MN3"]["l"] == max(front.SWITCH_LENGTHS)
    assert any(w.startswith("leakage broken") for w in result.warnings)


@pytest.mark.parametrize("scale, met", [(1.001, True), (0.999, False)])
def test_leakage_edge(sized, scale, met):
    leak = budget(sized(), "leakage", "ff_hot").value
    result = sized(overrides={"leakage_max": leak * scale})
    assert budget(result, "leakage", "ff_hot").met is met


def test_leakage_is_reference_switch_channel(sized):
    short = sized(fixed("MN3", 0.42, 1.0))
    long = sized(fixed("MN3", 0.42, 8.0))
    assert short.sizes["MN1"] == long.sizes["MN1"]
    ratio = short.figures["ff_hot"]["leakage_a"] / long.figures["ff_hot"]["leakage_a"]
    assert 3.0 < ratio < 8.0


# ----------------------------------------------------------------------------
# First sizing against every budget
# ----------------------------------------------------------------------------

OPEN_BUDGETS = {}


@pytest.mark.parametrize("name", ["load_ic", "select_drop", "headroom", "chain_swing",
                                  "hold_ratio", "clamp_window", "clamp_switch", "recovery",
                                  "leakage", "column_current", "settling", "finger_fit"])
def test_design_budget(sized, name, request):
    if name in OPEN_BUDGETS:
        request.applymarker(pytest.mark.xfail(strict=True, reason=OPEN_BUDGETS[name]))
    entries = [entry for entry in sized().budgets if entry.name == name]
    assert entries
    broken = [entry.describe() for entry in entries if not entry.met]
    assert not broken, broken


@pytest.mark.parametrize("scale, met", [(0.999, True), (1.001, False)])
def test_reference_drive_edge(sized, scale, met):
    margin = budget(sized(), "reference_drive", "ss_cold").value
    result = sized(overrides={"headroom_min": margin * scale})
    assert budget(result, "reference_drive", "ss_cold").met is met


def test_reference_drive_broken_by_a_high_reference_level(sized):
    result = sized(fixed("MN2", 0.42, 8.0))
    assert not budget(result, "reference_drive", "ss_cold").met
    assert budget(sized(), "reference_drive", "ss_cold").met
