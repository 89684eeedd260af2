# ============================================================================
# test_crossings.py  Crossing run of the slope testbench and its report
# ============================================================================

import json
from types import SimpleNamespace

import pytest

from dawnlog import cli, crossings, design, kit
from dawnlog.crossings import CrossingError

from conftest import CROSSINGS, ROOT, write_design

CONFIG = ROOT / "studies" / "logpixel_crossings.toml"
LIMITS = {"slope_error_pct": 15.0, "swing_mv": 180.0}

LIT = """\
slope tt: out_level0=1.1634, out_level1=1.0921, out_level2=1.0177, out_level3=0.94179, out_level4=0.86355, slope_decade1_mv=71.246, slope_error_pct=3.5003
row log_slope_error, met: 3.5003 % (at most 15) at tt
slope tt_hot: out_level0=1.0586, out_level1=1.0329, out_level2=0.95640, out_level3=0.86973, out_level4=0.77972, slope_error_pct=4.1
"""

UNLIT = """\
slope tt iph0=0.0: out_level0=1.2174, out_level1=1.0921, out_level2=1.0177, out_level3=0.94179, out_level4=0.86355, slope_error_pct=75.0
"""


def levels(swing_mv, start=1.2):
    step = swing_mv / 4e3
    return {"levels": [start - step * row for row in range(5)], "swing_mv": swing_mv,
            "slope_error_pct": 3.0}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_committed_configuration_holds_locked_and_crossing_corners():
    corners, limits = crossings.configuration(CONFIG)
    names = [corner.name for corner in corners]
    locked = [corner.name for corner in kit.read_corners(ROOT / "signoff" / "logpixel.limits.toml")]
    assert names[:len(locked)] == locked
    assert len(names) == len(set(names)) == len(locked) + 7
    assert limits == LIMITS


def test_configuration_without_the_rows_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{ROOT / "studies" / "logpixel_crossings.limits.toml"}"\n')
    with pytest.raises(CrossingError, match="no log_slope_error row"):
        crossings.configuration(path)


@pytest.mark.parametrize("text, message", [
    ("include = [", "cannot be parsed"),
    ("name = 'x'\n", "includes no limits file"),
    ("include = 'nowhere.limits.toml'\n", "not found"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(CrossingError, match=message):
        crossings.configuration(path)


def test_missing_sizing_result_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.prediction(tmp_path / "sizing.json")
    (tmp_path / "sizing.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(CrossingError, match="cannot be read"):
        crossings.prediction(tmp_path / "sizing.json")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_of_each_corner_are_read():
    figures = crossings.run_figures(LIT, ["tt", "tt_hot"])
    assert figures["tt"]["levels"][4] == 0.86355
    assert figures["tt"]["slope_error_pct"] == 3.5003
    assert figures["tt_hot"]["levels"][0] == 1.0586


def test_figures_of_a_swept_run_are_read():
    assert crossings.run_figures(UNLIT, ["tt"])["tt"]["levels"][0] == 1.2174


def test_corner_without_figures_fails():
    with pytest.raises(CrossingError, match="at ss_cold"):
        crossings.run_figures(LIT, ["tt", "ss_cold"])


def test_failed_post_script_fails():
    output = ("slope tt: the post of bench slope exited with 1: slope: prediction file "
              "build/logpixel/slope.toml has no corner 'tt'\n")
    with pytest.raises(CrossingError, match="at tt"):
        crossings.run_figures(output, ["tt"])


def test_level_that_is_not_a_number_fails():
    output = LIT.replace("out_level3=0.94179", "out_level3=nan")
    with pytest.raises(CrossingError, match="at tt"):
        crossings.run_figures(output, ["tt"])


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swing, missed", [(179.9, True), (180.1, False)])
def test_swing_either_side_of_its_row(swing, missed):
    value, rows = crossings.judged(levels(swing), LIMITS)
    assert value == pytest.approx(swing)
    assert ("output_swing" in rows) is missed


@pytest.mark.parametrize("error, missed", [(15.01, True), (14.99, False)])
def test_slope_error_either_side_of_its_row(error, missed):
    figures = dict(levels(250.0), slope_error_pct=error)
    assert ("log_slope_error" in crossings.judged(figures, LIMITS)[1]) is missed


@pytest.mark.parametrize("first, last", [("1.2..1.21", "0.99..1.0"), ("0.99..1.0", "1.2..1.21")])
def test_swing_of_two_orders_is_the_least(first, last):
    output = (f"slope tt: out_level0={first}, out_level1=1.1, out_level2=1.05, "
              f"out_level3=1.02, out_level4={last}, slope_error_pct=3.0..5.5\n")
    figures = crossings.run_figures(output, ["tt"])["tt"]
    assert figures["swing_mv"] == pytest.approx(200.0)
    assert figures["slope_error_pct"] == 5.5
    assert figures["levels"][0] == pytest.approx(1.205 if first.startswith("1.2") else 0.995)


def test_garbled_range_fails():
    output = LIT.replace("out_level3=0.94179", "out_level3=0.94..high")
    with pytest.raises(CrossingError, match="at tt"):
        crossings.run_figures(output, ["tt"])


# ----------------------------------------------------------------------------
# Crossing corners of the design
# ----------------------------------------------------------------------------

def test_design_names_the_crossing_corners(tmp_path):
    locked, added = cli.corner_sets(design.load(write_design(tmp_path)))
    assert [corner.name for corner in added] == [
        corner.name for corner in kit.read_corners(CROSSINGS)]
    assert {corner.name for corner in locked}.isdisjoint(corner.name for corner in added)


def test_crossing_corner_named_as_a_locked_one_fails(tmp_path):
    limits = tmp_path / "repeat.limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n\n[[corner]]\nname = "ff_hot"\n'
                      'process = "ff"\nvdd = 1.62\ntemp = 85\n')
    path = write_design(tmp_path)
    path.write_text(path.read_text().replace(str(CROSSINGS), str(limits)))
    with pytest.raises(kit.KitError, match="name the corner ff_hot twice"):
        cli.corner_sets(design.load(path))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_gives_the_unlit_step_with_its_sign_and_the_misses():
    corner = kit.Corner("tt_hot", "tt", 1.8, 85)
    terms = {"step_mv": 27.5, "unlit_step_mv": 4.3, "log_level_v": 0.0058,
             "unlit_level_v": 0.0008, "light_a": 10e-12,
             "currents_a": {"reverse": 56e-12, "switch": 0.24e-12, "detector": 1.2e-12}}
    result = SimpleNamespace(figures={}, crossings={"tt_hot": {"dark_decade": terms}})
    lit = {"tt_hot": dict(levels(170.0), slope_error_pct=16.0)}
    unlit = {"tt_hot": levels(170.0, start=1.2 - 3.8e-3)}
    text, misses = crossings.report([corner], result, lit, unlit, LIMITS, "command", "abc")
    row = next(line for line in text.splitlines() if line.strip().startswith("tt_hot") and "C" in line)
    assert "-3.80" in row
    assert misses == [("tt_hot", "log_slope_error"), ("tt_hot", "output_swing")]
