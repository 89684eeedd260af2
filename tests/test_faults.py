# ============================================================================
# test_faults.py  Planted faults build, with their warnings
# ============================================================================

import shutil
import subprocess

import pytest

from dawnlog import cli

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def patched_design(tmp_path, name):
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs" / "logpixel.toml", tmp_path / "designs" / "logpixel.toml")
    patch = FAULTS / f"{name}.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "designs" / "logpixel.toml"


@pytest.mark.parametrize("name", ["small_hold_capacitor", "load_strong_inversion"])
def test_patch_says_it_is_a_deliberate_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def built(tmp_path, monkeypatch, capsys, name):
    """Exit status and warnings of `dawnlog build` on the faulted design."""
    design = patched_design(tmp_path, name)
    monkeypatch.chdir(ROOT)
    status = cli.main(["build", str(design), "--folder", str(tmp_path / "build"),
                       "--cells", str(tmp_path / "cells"), "--benches", str(tmp_path / "benches")])
    return status, capsys.readouterr().err


def test_small_hold_capacitor_builds_with_warning(tmp_path, monkeypatch, capsys, ngspice):
    status, error = built(tmp_path, monkeypatch, capsys, "small_hold_capacitor")
    assert status == 0, error
    assert "hold_ratio broken" in error
    assert "chain_swing broken at ss_cold" in error
    assert "CH fixed by the design file at w=2 l=2" in (tmp_path / "build" / "logpixel" / "sizing.txt").read_text()
    assert "w=2 l=2" in (tmp_path / "cells" / "scds_column.spice").read_text()


def test_load_strong_inversion_builds_with_warning(tmp_path, monkeypatch, capsys, ngspice):
    status, error = built(tmp_path, monkeypatch, capsys, "load_strong_inversion")
    assert status == 0, error
    assert "load_ic broken" in error
    assert "MN2 fixed by the design file at w=0.42 l=8" in (tmp_path / "build" / "logpixel" / "sizing.txt").read_text()
    assert "w=0.42 l=8" in (tmp_path / "cells" / "log_pixel.spice").read_text()
    assert (tmp_path / "benches" / "slope.sp").is_file()
    assert "[ff_hot]" in (tmp_path / "build" / "logpixel" / "slope.toml").read_text()
