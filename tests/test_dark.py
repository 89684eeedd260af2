# ============================================================================
# test_dark.py  Darkest decade and each mechanism's share of its dark current
# ============================================================================

import copy
import dataclasses
import math
from types import SimpleNamespace

import pytest

from dawnlog import dark, design, kit, pixel
from dawnlog.dark import DarkError

from conftest import CROSSINGS, write_design

CURRENTS = {"reverse": 80e-12, "switch": 0.4e-12, "detector": 1.2e-12}


@pytest.fixture(scope="module")
def sizing(tmp_path_factory, table, corners):
    loaded = design.load(write_design(tmp_path_factory.mktemp("dark")))
    sizer = pixel.PixelSizer(loaded, corners, table)
    return sizer, sizer.run(kit.read_corners(CROSSINGS))


def result_with(currents, corner="ff_hot"):
    terms = {"step_mv": 17.0, "unlit_step_mv": 2.0, "log_level_v": 0.004,
             "unlit_level_v": 0.0006, "light_a": 10e-12, "currents_a": currents}
    return SimpleNamespace(figures={corner: {"dark_decade": terms}}, crossings={})


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

def test_shares_add_up_to_one():
    parts = dark.shares(CURRENTS)
    assert sum(parts.values()) == pytest.approx(1.0, abs=1e-12)
    assert parts["reverse"] == pytest.approx(80.0 / 81.6)


def test_no_leak_leaves_the_other_shares_whole():
    parts = dark.shares(dict(CURRENTS, switch=0.0))
    assert parts["switch"] == 0.0
    assert parts["reverse"] + parts["detector"] == pytest.approx(1.0, abs=1e-12)
    assert parts["detector"] == pytest.approx(1.2 / 81.2)


@pytest.mark.parametrize("order", ["reverse_larger", "detector_larger"])
def test_largest_in_both_orders(order):
    larger, smaller = 3e-12, 2e-12
    currents = ({"reverse": larger, "switch": 0.0, "detector": smaller}
                if order == "reverse_larger" else
                {"reverse": smaller, "switch": 0.0, "detector": larger})
    expected = "reverse" if order == "reverse_larger" else "detector"
    assert dark.largest(dark.shares(currents)) == expected


def test_largest_takes_the_first_of_equals():
    assert dark.largest(dark.shares({"reverse": 1e-12, "switch": 2e-12, "detector": 2e-12})) == "switch"


@pytest.mark.parametrize("currents, message", [
    ({"reverse": 0.0, "switch": 0.0, "detector": 0.0}, "no dark current"),
    ({"reverse": 1e-12, "detector": 1e-12}, "MN3 channel leak"),
    ({"reverse": 1e-12, "switch": -1e-13, "detector": 1e-12}, "at least zero"),
    ({"reverse": math.nan, "switch": 0.0, "detector": 1e-12}, "at least zero"),
    ({"reverse": "1e-12", "switch": 0.0, "detector": 1e-12}, "at least zero"),
])
def test_unsharable_currents_fail(currents, message):
    with pytest.raises(DarkError, match=message):
        dark.shares(currents)


def test_missing_corner_fails():
    with pytest.raises(DarkError, match="no corner 'tt_hot'"):
        dark.darkest_decade(result_with(CURRENTS), "tt_hot")


def test_garbled_decade_fails():
    result = result_with(CURRENTS)
    del result.figures["ff_hot"]["dark_decade"]["unlit_step_mv"]
    with pytest.raises(DarkError, match="cannot be read"):
        dark.darkest_decade(result, "ff_hot")
    result.figures["ff_hot"]["dark_decade"] = None
    with pytest.raises(DarkError, match="no darkest decade"):
        dark.darkest_decade(result, "ff_hot")


# ----------------------------------------------------------------------------
# The sized pixel
# ----------------------------------------------------------------------------

def test_every_corner_has_a_decade_whose_shares_add_up(sizing):
    _, result = sizing
    decades = dark.decades(result)
    assert [decade.corner for decade in decades] == list(result.figures) + list(result.crossings)
    assert len(result.crossings) == len(kit.read_corners(CROSSINGS))
    for decade in decades:
        assert sum(decade.shares.values()) == pytest.approx(1.0, abs=1e-12)


def test_step_is_the_slope_prediction(sizing):
    _, result = sizing
    for name, figures in {**result.figures, **result.crossings}.items():
        assert dark.darkest_decade(result, name).step_mv == figures["slope_decades_mv"][0]


def test_light_and_dark_make_the_forward_current(sizing):
    """The load carries its forward current less its reverse current."""
    _, result = sizing
    for name, figures in {**result.figures, **result.crossings}.items():
        decade = dark.darkest_decade(result, name)
        forward = figures["slope_load_currents_a"][0] + decade.currents_a["reverse"]
        assert decade.light_a + decade.dark_a == pytest.approx(forward, rel=1e-9)


def test_reverse_current_takes_most_of_the_dark_current_when_hot(sizing):
    _, result = sizing
    for decade in dark.decades(result):
        if decade.log_level_v < 0.01:
            assert decade.largest == "reverse"
            assert decade.shares["reverse"] > 0.9
    assert dark.darkest_decade(result, "ff_hot").log_level_v < 0.01


def test_unlit_level_lies_below_the_ten_picoampere_level(sizing):
    _, result = sizing
    for decade in dark.decades(result):
        assert 0.0 < decade.unlit_level_v < decade.log_level_v
        assert decade.unlit_step_mv > 0.0


def test_added_corner_repeats_the_sizing_corner(sizing, table):
    """A locked corner under another name is predicted as the sizing predicted it."""
    sizer, result = sizing
    again = dataclasses.replace(next(c for c in sizer.block.corners.values() if c.name == "ff_hot"),
                                name="ff_hot_again")
    twin = copy.copy(table)
    twin.detectors = dict(table.detectors, ff_hot_again=table.detectors["ff_hot"])
    sizer.block.table = twin
    try:
        figures = sizer.predict([again])["ff_hot_again"]
    finally:
        sizer.block.table = table
    assert figures["slope_decades_mv"] == pytest.approx(result.figures["ff_hot"]["slope_decades_mv"],
                                                        rel=1e-9)
    assert figures["dark_decade"]["currents_a"] == pytest.approx(
        result.figures["ff_hot"]["dark_decade"]["currents_a"], rel=1e-9)
