# ============================================================================
# test_screen.py  Model bin screen on canned output and in ngspice
# ============================================================================

import pytest

from dawnlog import cli, kit, screen
from dawnlog.screen import Finding, ScreenError

from conftest import TABLE, write_design

SS_COLD = kit.Corner("ss_cold", "ss", 1.62, -40)
TT      = kit.Corner("tt",      "tt", 1.8,  27)
SF      = kit.Corner("sf",      "sf", 1.8,  27)
FS      = kit.Corner("fs",      "fs", 1.8,  27)
FF_COLD = kit.Corner("ff_cold", "ff", 1.98, -40)
FF_HOT  = kit.Corner("ff_hot",  "ff", 1.98, 85)

BROKEN_BIN  = ("MP2",  "pfet_01v8_hvt", 0.42, 0.5, 1)
HEALTHY_BIN = ("MP2L", "pfet_01v8_hvt", 0.42, 1.0, 1)
LONG_PFET   = ("MP1",  "pfet_01v8",     2.0,  2.0, 1)
SHORT_HVT   = ("MP2S", "pfet_01v8_hvt", 0.42, 0.4, 1)     # passes the parameter check

# ngspice output of a run that the parameter check stopped at x1
FATAL_RUN = """
Checking parameters for BSIM 4.5 model x2:nshort_model.48
Warning: Eta0 = -0.0286127 is negative.

Checking parameters for BSIM 4.5 model x1:phighvt_model.45
Fatal: Dsub = -0.0586198 is negative.
Fatal: Pclm = -0.145303 is not positive.
Warning: A2 = 1.1991 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model x1:phighvt_model.45 of device instance m.x1.msky130_fd_pr__pfet_01v8_hvt
"""


def fake_launch(monkeypatch, outputs):
    """kit.launch replaced by canned runs; returns the decks it was given."""
    decks = []

    def launch(deck, folder, name, model_checks=False):
        assert model_checks
        decks.append(deck)
        return outputs[len(decks) - 1]

    monkeypatch.setattr(screen.kit, "launch", launch)
    return decks


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def test_lone_ss_cold_refuses_broken_bin_and_passes_healthy_one(tmp_path, ngspice):
    findings = screen.screen([BROKEN_BIN, HEALTHY_BIN], [SS_COLD], tmp_path)
    assert [(finding.name, finding.corner) for finding in findings] == [("MP2", "ss_cold")]
    assert "Fatal: Dsub" in findings[0].reason
    assert "Fatal: Pclm" in findings[0].reason


def test_long_pfet_passes_and_short_hvt_refused_at_ss_cold(tmp_path, ngspice):
    findings = screen.screen([LONG_PFET, SHORT_HVT], [TT, SS_COLD, FF_HOT, SF, FS], tmp_path)
    assert [(finding.name, finding.corner) for finding in findings] == [("MP2S", "ss_cold")]
    assert findings[0].reason.startswith("channel off current ")
    assert " at ss_cold is above " in findings[0].reason
    assert "at tt" in findings[0].reason


# ----------------------------------------------------------------------------
# Runs and their output
# ----------------------------------------------------------------------------

def test_empty_corner_list_fails(tmp_path):
    with pytest.raises(ScreenError, match="no corner"):
        screen.screen([HEALTHY_BIN], [], tmp_path)


def test_identical_sizes_run_once_and_capacitor_skipped():
    sizes, names = screen.distinct_sizes([
        ("MCLN", "nfet_01v8", 0.42, 0.15, 1),
        ("MCIN", "nfet_01v8", 0.42, 0.15, 1),
        ("CH",   "cap_mim_m3_1", 7.3, 7.3, 1)])
    assert list(sizes) == [1]
    assert names[sizes[1]] == ["MCLN", "MCIN"]


def test_fatal_without_check_header_fails():
    with pytest.raises(ScreenError, match="outside any parameter check"):
        screen.parse_check("Fatal: Dsub = -0.0586198 is negative.\n", "run1.out")


def test_missing_current_fails():
    with pytest.raises(ScreenError, match="x2"):
        screen.parse_currents("channel1 = 1.87012E-13\nchannel2 =\n", [1, 2], "run1.out")


def test_fatal_size_dropped_and_rest_run_again(tmp_path, monkeypatch):
    decks = fake_launch(monkeypatch, [(1, FATAL_RUN), (0, "channel2 = -1.162E-14\n")])
    sizes = {1: screen.Size("pfet_01v8_hvt", 0.42, 0.5,  1),
             2: screen.Size("nfet_01v8",     0.42, 0.15, 1)}
    currents, refusals = screen.screen_model_corner(sizes, SS_COLD, tmp_path)
    assert currents == {2: 1.162e-14}
    assert "phighvt_model.45" in refusals[1]
    assert "\nx1 " not in decks[1] and "\nx2 " in decks[1]


@pytest.mark.parametrize("status, output", [
    (1, "Fatal: Dsub = -0.0586198 is negative.\n"),
    (0, "channel1 =\n"),
    (1, ""),
])
def test_garbled_run_names_its_folder(tmp_path, monkeypatch, status, output):
    fake_launch(monkeypatch, [(status, output)])
    with pytest.raises(ScreenError, match=str(tmp_path)):
        screen.screen([HEALTHY_BIN], [SS_COLD], tmp_path)


# ----------------------------------------------------------------------------
# Corners compared
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fast, slow, expected", [
    (TT,      SS_COLD, True),
    (FF_HOT,  SF,      True),
    (SF,      TT,      False),
    (TT,      SF,      False),
    (FF_COLD, TT,      False),
])
def test_faster_needs_faster_process_and_no_colder(fast, slow, expected):
    assert screen.faster(fast, slow) is expected


@pytest.mark.parametrize("slow_current, fast_current, reason", [
    (290e-12, 1e-12,   "channel off current 290 pA at ss_cold is above 1 pA at tt"),
    (5.88e-6, 33e-18,  "channel off current 5.88 uA at ss_cold is above the 1 fA floor at tt"),
    (1.2e-15, 0.5e-15, "channel off current 1.2 fA at ss_cold is above the 1 fA floor at tt"),
    (0.9e-15, 0.1e-15, None),
    (0.9e-15, 0.0,     None),
    (21e-15,  1e-12,   None),
    (1e-12,   1e-12,   None),
])
def test_slow_corner_above_fast_one_refused(slow_current, fast_current, reason):
    reasons = screen.compare([SS_COLD, TT], {"ss_cold": {"MP2": slow_current},
                                             "tt":      {"MP2": fast_current}})
    assert reasons == ({("MP2", "ss_cold"): reason} if reason else {})


def test_corner_without_faster_corner_compares_nothing():
    assert screen.compare([SS_COLD], {"ss_cold": {"MP2": 290e-12}}) == {}


# ----------------------------------------------------------------------------
# Findings in the build
# ----------------------------------------------------------------------------

def test_fixed_device_warns_and_sized_device_errs():
    findings = [Finding("MP2", "pfet_01v8_hvt", 0.42, 0.5, 1, "ss_cold", "bin out of range"),
                Finding("MP1", "pfet_01v8", 0.42, 2.0, 1, "tt", "channel off current above")]
    errors, warnings = screen.classify(findings, {"MP2"})
    assert len(errors) == 1 and errors[0].startswith("MP1 pfet_01v8 w=0.42 l=2 nf=1 refused at tt")
    assert len(warnings) == 1 and "built as given" in warnings[0]


@pytest.mark.parametrize("extra, status", [
    ("",                                 1),
    ("[device.MN3]\nw = 0.42\nl = 0.5\n", 0),
])
def test_refused_size_stops_build_unless_fixed(tmp_path, monkeypatch, capsys, extra, status):
    finding = Finding("MN3", "nfet_01v8", 0.42, 0.5, 1, "ss_cold", "bin out of range")
    monkeypatch.setattr(screen, "screen", lambda devices, corners, folder, workers: [finding])
    cells = tmp_path / "cells"
    assert cli.main(["build", str(write_design(tmp_path, extra)), "--cells", str(cells),
                     "--table", str(TABLE), "--folder", str(tmp_path / "build")]) == status
    assert cells.exists() == (status == 0)
    assert "MN3 nfet_01v8 w=0.42 l=0.5 nf=1 refused at ss_cold" in capsys.readouterr().err
