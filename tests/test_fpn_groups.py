# ============================================================================
# test_fpn_groups.py  Group-silenced FPN runs and their comparison
# ============================================================================

import statistics

import pytest

from dawnlog import fpn, fpn_bench, fpn_groups

CELL = """.subckt scds_column VDD VSS COL IBIAS
XMLOAD COL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10
XMBUF  VSS X BUF BUF sky130_fd_pr__pfet_01v8_lvt w=4 l=2.5 nf=1
XCH    X COL sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
.ends
"""


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_silence_marks_only_the_group():
    text, found = fpn_groups.silence(CELL, {"MBUF", "CH"}, "scds_column.spice")
    assert found == {"MBUF", "CH"}
    lines = text.splitlines()
    assert lines[2].endswith("nf=1 mult=1e+08")
    assert lines[3].endswith("l=6.8 mult=1e+08")
    assert "mult" not in lines[1]


def test_silence_refuses_a_second_mult():
    with pytest.raises(fpn_groups.GroupError, match="already"):
        fpn_groups.silence(CELL.replace("nf=10", "nf=10 mult=2"), {"MLOAD"}, "cell")


def test_missing_device_fails(tmp_path):
    source = tmp_path / "cells"
    source.mkdir()
    (source / "scds_column.spice").write_text(CELL)
    with pytest.raises(fpn_groups.GroupError, match="XMSRC"):
        fpn_groups.write_cells(source, tmp_path / "out", ("MSRC",))


def test_device_in_two_cells_fails(tmp_path):
    source = tmp_path / "cells"
    source.mkdir()
    (source / "a.spice").write_text(CELL)
    (source / "b.spice").write_text(CELL)
    with pytest.raises(fpn_groups.GroupError, match="more than one"):
        fpn_groups.write_cells(source, tmp_path / "out", ("MBUF",))


def test_no_cells_fails(tmp_path):
    with pytest.raises(fpn_groups.GroupError, match="no cell"):
        fpn_groups.write_cells(tmp_path, tmp_path / "out", ("MBUF",))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulation, prediction, verdict", [
    (2.01, 1.0, "misses"), (1.99, 1.0, "agrees"),
    (1.0, 2.01, "misses"), (1.0, 1.99, "agrees"),
    (0.0, 1.0, "misses"), (1.0, 0.0, "misses"),
    (0.09, 0.05, "small"), (0.11, 0.05, "misses"),
])
def test_judge_edges(simulation, prediction, verdict):
    assert fpn_groups.judge(simulation, prediction, 1.0) == verdict


def levels(out_offsets, column_offsets):
    count = len(out_offsets)
    return {"col_sig": [0.5 + c for c in column_offsets],
            "col_ref": [0.7 + c for c in column_offsets],
            "out_level": [0.9 + o for o in out_offsets],
            "gain_col_sig": [0.55 + c for c in column_offsets],
            "gain_col_ref": [0.7 + c for c in column_offsets],
            "gain_out_level": [0.85 + o for o in out_offsets][:count]}


def test_group_sigma_is_the_per_column_difference():
    """Silencing a group removes its own offsets; what stays is the group's sigma."""
    own = [(-1) ** index * 1e-3 * (1 + index % 3) for index in range(40)]
    other = [1e-3 * ((index * 7) % 5 - 2) for index in range(40)]
    column = [1e-3 * (index % 6) for index in range(40)]
    full = levels([a + b for a, b in zip(own, other)], column)
    quiet = levels(other, column)
    runs = {"all": full} | {name: full for name in fpn_groups.GROUPS}
    runs["buffer"] = quiet
    figures = fpn_groups.simulated(runs)
    gain = statistics.fmean(fpn_bench.gains(full))
    assert gain == pytest.approx(1.0)
    assert figures["buffer"]["corrected"] == pytest.approx(statistics.stdev(own))
    assert figures["load"]["corrected"] == 0.0


def test_missing_group_run_fails():
    full = levels([1e-3 * (index % 4) for index in range(40)], [1e-3 * (index % 3) for index in range(40)])
    runs = {"all": full} | {name: full for name in fpn_groups.GROUPS}
    del runs["buffer"]
    with pytest.raises(KeyError):
        fpn_groups.simulated(runs)


def test_compare_marks_each_stage():
    simulation = {"all": {"fpn_raw_mv": 20.0, "fpn_corr_mv": 5.0}}
    prediction = {}
    for name in fpn_groups.GROUPS:
        simulation[name] = {"raw": 0.0, "corrected": 0.0}
        prediction[name] = {fpn.RAW: 0.0, fpn.CORRECTED: 0.0}
    simulation["buffer"] = {"raw": 0.0, "corrected": 3e-3}
    prediction["buffer"] = {fpn.RAW: 0.0, fpn.CORRECTED: 1.2e-3}
    simulation["follower"] = {"raw": 18e-3, "corrected": 0.1e-3}
    prediction["follower"] = {fpn.RAW: 20e-3, fpn.CORRECTED: 0.2e-3}
    rows = {row["group"]: row for row in fpn_groups.compare(simulation, prediction)}
    assert rows["buffer"][fpn.CORRECTED][2] == "misses"
    assert rows["buffer"][fpn.RAW][2] == "small"
    assert rows["follower"][fpn.RAW][2] == "agrees"
    assert rows["follower"][fpn.CORRECTED][2] == "small"
