# ============================================================================
# test_runlog.py  Failed operating points found in ngspice logs
# ============================================================================

import pytest

from dawnlog import kit, runlog
from dawnlog.runlog import RunLogError

from conftest import FIXTURES

CLEAN = ("Note: Starting dynamic gmin stepping\n"
         "Note: Dynamic gmin stepping completed\n"
         "col_final0 = 5.957e-01\n")


def test_clean_log_passes(tmp_path):
    (tmp_path / runlog.LOG).write_text(CLEAN)
    runlog.check(tmp_path)


def test_recovered_gmin_stepping_passes():
    runlog.check_text("Warning: singular matrix:  check node xdut.ref\n"
                      "Warning: Dynamic gmin stepping failed\n"
                      "Note: Starting true gmin stepping\n"
                      "Note: True gmin stepping completed\n", "run.log")


@pytest.mark.parametrize("line, reason", [
    ("Note: Transient op started",               "replaced by a transient one"),
    ("Warning: source stepping failed",          "did not converge"),
    ("Error: Transient op failed, cause unrecorded", "did not converge"),
    ("doAnalyses: TRAN:  Timestep too small",     "time step"),
])
def test_each_failure_fails(line, reason):
    with pytest.raises(RunLogError, match=reason):
        runlog.check_text(CLEAN + line + "\n" + CLEAN, "run.log")


def test_failure_names_its_line():
    text = CLEAN + "Note: Transient op started\n"
    with pytest.raises(RunLogError, match="line 4"):
        runlog.check_text(text, "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunLogError, match="missing"):
        runlog.check(tmp_path)


def test_empty_log_fails(tmp_path):
    (tmp_path / runlog.LOG).write_text("\n")
    with pytest.raises(RunLogError, match="empty"):
        runlog.check(tmp_path)


def test_fallen_back_readout_run_fails():
    # The readout testbench's log at ss_cold with reltol 1e-5, where three of
    # the column operating points fell back to transient ones without an error
    reasons = {reason for _, reason, _ in
               runlog.failures((FIXTURES / "readout_op_fallback.txt").read_text())}
    assert "an operating point was replaced by a transient one" in reasons
    with pytest.raises(RunLogError, match="line 379: an operating point did not converge"):
        runlog.check(FIXTURES, "readout_op_fallback.txt")


def test_own_runs_fail_on_a_fallen_back_operating_point(tmp_path, ngspice):
    # A characteristic so steep that every DC method fails and ngspice
    # reaches the level through a transient operating point
    deck = "\n".join(["* operating point reached only through a transient",
                      "r1 mid 0 1",
                      "b1 0 mid i = 1/(1+exp((v(mid)-0.5)*2e4))",
                      "c1 mid 0 1p",
                      ".control",
                      "op",
                      "echo level = $&v(mid)",
                      ".endc",
                      ".end"]) + "\n"
    status, output = kit.launch(deck, tmp_path, "fallback")
    assert status == 0 and "Transient op finished successfully" in output
    with pytest.raises(kit.KitError, match="operating point did not converge"):
        kit.run_ngspice(deck, tmp_path, "fallback")
