# ============================================================================
# test_settling.py  Settling figure of the readout bench's post script
# ============================================================================

import math
import re
import shutil

import pytest

from dawnlog import design, readout, runlog, settling
from dawnlog.settling import SettlingError

from conftest import FIXTURES, write_design

TAU  = 0.2e-6
STEP = 5e-9


def exponential(start, end, final, offset, tau=TAU, hold=0.0):
    """Times and values of a node stepping to final from final + offset at start + hold."""
    count = round((end - start) / STEP)
    times = [start + (end - start) * index / count for index in range(count + 1)]
    values = [final + offset * math.exp(-max(0.0, time - start - hold) / tau) for time in times]
    return times, values


def time_for(offset, tau=TAU):
    return tau * math.log(abs(offset) / settling.TOLERANCE)


# ----------------------------------------------------------------------------
# One window, the 2 us limit and the band edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [1.99e-6, 2.01e-6])
def test_settle_time_either_side_of_limit(target):
    offset = 0.1
    hold = target - time_for(offset)
    times, values = exponential(0.0, 2.5e-6, 0.5, offset, hold=hold)
    time, settled = settling.settle_time(times, values, 0.0, 2.5e-6, 0.5)
    assert settled
    assert time == pytest.approx(target, abs=2e-9)
    assert (time <= 2e-6) is (target < 2e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_from_below_and_above(sign):
    times, values = exponential(0.0, 2.5e-6, 0.5, sign * 0.05)
    time, settled = settling.settle_time(times, values, 0.0, 2.5e-6, 0.5)
    assert settled
    assert time == pytest.approx(time_for(0.05), rel=0.01)


def test_node_inside_band_throughout_settles_at_once():
    times, values = exponential(0.0, 2.5e-6, 0.5, 0.9e-3)
    assert settling.settle_time(times, values, 0.0, 2.5e-6, 0.5) == (0.0, True)


def test_standing_offset_never_settles():
    times, values = exponential(0.0, 2.5e-6, 0.5, 0.1)
    values = [value + 1.5e-3 for value in values]
    time, settled = settling.settle_time(times, values, 0.0, 2.5e-6, 0.5)
    assert not settled
    assert time == pytest.approx(2.5e-6)


def test_excursion_after_settling_counts():
    times, values = exponential(0.0, 2.5e-6, 0.5, 0.0)
    values = [value + (2e-3 if 1.5e-6 < time < 1.6e-6 else 0.0) for time, value in zip(times, values)]
    time, settled = settling.settle_time(times, values, 0.0, 2.5e-6, 0.5)
    assert settled
    assert 1.59e-6 < time < 1.61e-6


def test_empty_window_fails():
    times, values = exponential(0.0, 1e-6, 0.5, 0.0)
    with pytest.raises(SettlingError, match="empty window"):
        settling.settle_time(times, values, 1e-6, 1e-6, 0.5)


def test_window_outside_waveform_fails():
    times, values = exponential(0.0, 1e-6, 0.5, 0.0)
    with pytest.raises(SettlingError, match="does not reach"):
        settling.settle_time(times, values, 0.5e-6, 2e-6, 0.5)


# ----------------------------------------------------------------------------
# Slowest of several phases, in both orders
# ----------------------------------------------------------------------------

def result(time, row, early=0.0, name="signal"):
    phase = readout.Phase(2, row, name, 0.0, 2.5e-6)
    return settling.Settled(phase, 0.5, time, True, 0.0, early)


@pytest.mark.parametrize("order", [(0.4e-6, 1.2e-6), (1.2e-6, 0.4e-6)])
def test_slowest_in_both_orders(order):
    results = [result(time, row) for row, time in enumerate(order)]
    assert settling.slowest(results).time == 1.2e-6


@pytest.mark.parametrize("errors", [(0.3e-3, -0.6e-3), (-0.6e-3, 0.3e-3)])
def test_largest_column_error_in_both_orders(errors):
    results = [result(1e-6, row, early) for row, early in enumerate(errors)]
    assert settling.largest_column_error(results).early == -0.6e-3


def test_largest_column_error_skips_output_phases():
    results = [result(1e-6, 0, 0.2e-3), result(1e-6, 1, 5e-3, name="output")]
    assert settling.largest_column_error(results).early == 0.2e-3


def test_largest_column_error_of_nothing_fails():
    with pytest.raises(SettlingError, match="no signal phase"):
        settling.largest_column_error([result(1e-6, 0, 0.2e-3, name="output")])


def test_slowest_of_nothing_fails():
    with pytest.raises(SettlingError):
        settling.slowest([])


# ----------------------------------------------------------------------------
# Files the deck writes
# ----------------------------------------------------------------------------

def schedules(tmp_path):
    loaded = design.load(write_design(tmp_path))
    return readout.timing(loaded), readout.timing(loaded, readout.STRETCH)


CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_run(folder, schedule, stretched, offset=0.01, finals=None, order="ascending",
              log=CLEAN_LOG):
    """A settled second read in one order: COL and OUT step to their levels in every phase."""
    rows = []
    times = []
    time = schedule.row_start(2, -1)
    while time <= schedule.end(2) + 1e-12:
        times.append(time)
        time += 10e-9
    phases = schedule.phases(2)
    levels = [0.5 + 0.05 * index for index in range(len(phases))]

    def level(time, phases, node):
        value, start = 0.9, None
        for index, phase in enumerate(phases):
            if phase.start < time and phase.node == node:
                value, start = levels[index], phase.start
        if start is None:
            return value
        return value + offset * math.exp(-(time - start) / TAU)

    for time in times:
        rows.append(f"{time:.9e} {level(time, phases, 'col'):.9e} {level(time, phases, 'out'):.9e}")
    (folder / readout.order_file("second", order)).write_text(
        " time v(col) v(out)\n" + "\n".join(rows) + "\n")

    long_phases = stretched.phases(2)
    long_times = [stretched.row_start(2, -1) + 10e-9 * step
                  for step in range(int((stretched.end(2) - stretched.row_start(2, -1)) / 10e-9))]
    long_rows = []
    for time in long_times:
        value = 0.9
        for index, phase in enumerate(long_phases):
            if phase.start + 50e-9 < time and phase.node == "out":
                value = levels[index]
        long_rows.append(f"{time:.9e} {value:.9e}")
    (folder / readout.order_file("long", order)).write_text(
        " time v(out)\n" + "\n".join(long_rows) + "\n")

    finals = finals or [levels[3 * row] for row in range(5)]
    (folder / readout.order_file("final", order)).write_text(
        "".join(f"col_final{row} = {value:.8e}\n" for row, value in enumerate(finals)))
    (folder / runlog.LOG).write_text(log)


def write_runs(folder, schedule, stretched, offsets=(0.01, 0.01)):
    for order, offset in zip(readout.ORDERS, offsets):
        write_run(folder, schedule, stretched, offset, order=order)


def settle_figure(out):
    line = [line for line in out.splitlines() if line.startswith("settle_us")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def test_post_reads_a_run(tmp_path, capsys):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    path = write_design(tmp_path)
    assert settling.main([str(path), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert settle_figure(out) == pytest.approx(time_for(0.01) * 1e6, rel=0.02)
    # COL steps by 10 mV and falls with 0.2 us, so 2 us on it is 10 mV e^-10
    line = [line for line in out.splitlines() if line.startswith("second_read_error_mv")]
    assert float(line[0].split("=")[1]) == pytest.approx(10 * math.exp(-10), rel=0.05)


@pytest.mark.parametrize("offsets", [(0.01, 0.2), (0.2, 0.01)])
def test_post_takes_worse_order(tmp_path, capsys, offsets):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched, offsets)
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 0
    assert settle_figure(capsys.readouterr().out) == pytest.approx(time_for(0.2) * 1e6, rel=0.02)


def test_post_takes_folder_from_signoff(tmp_path, capsys, monkeypatch):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main([str(write_design(tmp_path))]) == 0


def test_post_without_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling.main([str(write_design(tmp_path))]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("order", readout.ORDERS)
def test_missing_order_fails(tmp_path, capsys, order):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    for name in ("second", "long", "final"):
        (tmp_path / readout.order_file(name, order)).unlink()
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 1
    assert order in capsys.readouterr().err


@pytest.mark.parametrize("name", ["second", "long", "final"])
def test_missing_file_fails(tmp_path, capsys, name):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    (tmp_path / readout.order_file(name, "descending")).unlink()
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, text, message", [
    ("second", " time v(col) v(out)\n1e-6 0.5 abc\n2e-6 0.5 0.5\n", "cannot be read"),
    ("second", " time v(col)\n1e-6 0.5\n2e-6 0.5\n", "no column v\\(out\\)"),
    ("second", " time v(col) v(out)\n2e-6 0.5 0.5\n1e-6 0.5 0.5\n", "fall"),
    ("second", "", "empty"),
    ("long", " time v(out)\n1e-6 nan\n2e-6 0.5\n", "cannot be read"),
    ("final", "col_final0 = 0.5\n", "no operating point for row 1"),
    ("final", "col_final0 = half\n", "cannot be read"),
    ("final", "something else\n", "cannot be read"),
])
def test_garbled_file_fails(tmp_path, capsys, name, text, message):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    (tmp_path / readout.order_file(name, "ascending")).write_text(text)
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_unsettled_phase_reports_whole_window(tmp_path, capsys):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    write_run(tmp_path, schedule, stretched, finals=[0.5 + 0.002, 0.65, 0.8, 0.95, 1.1],
              order="descending")
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "not settled" in out
    assert settle_figure(out) == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# Failed operating points in the run's log
# ----------------------------------------------------------------------------

def test_fallen_back_operating_point_fails(tmp_path, capsys):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    shutil.copy(FIXTURES / "readout_op_fallback.txt", tmp_path / runlog.LOG)
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 1
    assert "operating point" in capsys.readouterr().err


@pytest.mark.parametrize("log", [None, ""])
def test_missing_or_empty_log_fails(tmp_path, capsys, log):
    schedule, stretched = schedules(tmp_path)
    write_runs(tmp_path, schedule, stretched)
    if log is None:
        (tmp_path / runlog.LOG).unlink()
    else:
        (tmp_path / runlog.LOG).write_text(log)
    assert settling.main([str(write_design(tmp_path)), str(tmp_path)]) == 1
    assert runlog.LOG in capsys.readouterr().err
