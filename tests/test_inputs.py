# ============================================================================
# test_inputs.py  Missing, garbled and wrong inputs fail clearly
# ============================================================================

import pytest

from dawnlog import cli, design, kit, models

from conftest import CASES, TABLE, write_design


@pytest.mark.parametrize("case, message", [
    ("missing.toml",          "not found"),
    ("garbled.toml",          "cannot be parsed"),
    ("unknown_device.toml",   "names no device"),
    ("unknown_key.toml",      "unknown keys"),
    ("fixed_without_l.toml",  "needs l"),
    ("below_least_width.toml", "least width"),
    ("text_target.toml",      "must be a number"),
])
def test_bad_design_fails(case, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(CASES / case)


@pytest.mark.parametrize("case", ["missing.toml", "garbled.toml", "unknown_device.toml"])
def test_bad_design_writes_nothing(tmp_path, case, capsys):
    cells = tmp_path / "cells"
    status = cli.main(["build", str(CASES / case), "--cells", str(cells),
                       "--folder", str(tmp_path / "build")])
    assert status == 1
    assert not cells.exists()
    assert "dawnlog:" in capsys.readouterr().err


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_corners(CASES / "nokit.limits.toml")


@pytest.mark.parametrize("case, message", [
    ("missing.limits.toml", "not found"),
    ("garbled.toml",        "cannot be parsed"),
    ("cornerless.limits.toml", "no corner"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_corners(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("missing_table.toml", "not found"),
    ("garbled.toml",       "cannot be parsed"),
    ("table_bad_row.toml", "cannot be read"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(models.ModelError, match=message):
        models.load(CASES / case)


def test_good_design_builds(tmp_path):
    cells = tmp_path / "cells"
    status = cli.main(["build", str(write_design(tmp_path)), "--cells", str(cells),
                       "--table", str(TABLE), "--folder", str(tmp_path / "build")])
    assert status == 0
    assert sorted(path.name for path in cells.iterdir()) == [
        "column_bias.spice", "log_pixel.spice", "pixel_column.spice", "scds_column.spice"]
