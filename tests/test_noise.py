# ============================================================================
# test_noise.py  Shot noise testbench, its figures and the hand comparison
# ============================================================================

import math
import re

import pytest

from dawnlog import cli, design, models, noise, pixel, readout, topology

from conftest import TABLE, write_design
from test_readout import parameters, pwl_points


@pytest.fixture(scope="module")
def block(tmp_path_factory, corners):
    """Design, sizer and sizing result of the project's design, sized once."""
    loaded = design.load(write_design(tmp_path_factory.mktemp("noise")))
    sizer = pixel.PixelSizer(loaded, corners, models.load(TABLE))
    return loaded, sizer, sizer.run()


@pytest.fixture(scope="module")
def deck(block):
    loaded, sizer, result = block
    return noise.deck(loaded, result, noise.plans(sizer))


# ----------------------------------------------------------------------------
# Names and hand figure
# ----------------------------------------------------------------------------

def test_labels_of_the_three_currents():
    assert [noise.label(current) for current in noise.CURRENTS] == ["10pa", "1na", "100na"]
    assert [noise.spoken(current) for current in noise.CURRENTS] == ["10 pA", "1 nA", "100 nA"]
    assert noise.figure_name("col", "floor", 1e-9) == "col_floor_mv_1na"


def test_current_below_a_picoampere_has_no_label():
    with pytest.raises(noise.NoiseError, match="no label"):
        noise.label(0.5e-12)


def test_thermal_rms_by_hand():
    # 1.4 * 1.380649e-23 * 300.15 / (2 * 270e-15) = 1.0744e-8 V2, 103.65 uV
    assert noise.thermal_rms(1.4, 27.0, 270e-15) == pytest.approx(103.65e-6, rel=1e-4)


def test_hand_figure_of_the_saturated_load(block):
    """Above 4 UT of LOG, dLOG / d ln I is n UT and both hand figures agree."""
    _, sizer, _ = block
    for current in noise.CURRENTS[1:]:
        figure = noise.hand(sizer, "tt", current)
        assert figure.resistance == pytest.approx(figure.log, rel=0.03)
        assert 80e-6 < figure.log < 130e-6


# ----------------------------------------------------------------------------
# Noise step, settling and window
# ----------------------------------------------------------------------------

def test_rounding_keeps_two_figures_on_the_safe_side():
    assert noise.round_down(7.4e-6) == 7.4e-6
    assert noise.round_down(7.4e-6 * 0.999) == 7.3e-6
    assert noise.round_up(0.044) == 0.044
    assert noise.round_up(0.044 * 1.001) == 0.045


def test_step_at_the_bandwidth_limit():
    # pi tau / 20 = 7.4 us exactly, then a pole a little faster
    tau = 7.4e-6 * noise.BANDWIDTH / math.pi
    at = noise.plan(1e-9, [tau], [0.0])
    assert at.step == 7.4e-6
    assert at.bandwidth(tau) == pytest.approx(noise.BANDWIDTH)
    past = noise.plan(1e-9, [tau * 0.999], [0.0])
    assert past.step == 7.3e-6
    assert past.bandwidth(tau * 0.999) >= noise.BANDWIDTH


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_plan_takes_the_fastest_and_the_slowest_corner(order):
    logs, columns = (5e-6, 10e-6), (0.2e-6, 0.1e-6)
    entry = noise.plan(1e-9, [logs[i] for i in order], [columns[i] for i in order])
    assert entry.step == noise.round_down(math.pi * 5e-6 / noise.BANDWIDTH)
    assert entry.window == noise.round_up(noise.WINDOW * 10.1e-6)
    assert entry.settle == noise.round_up(noise.SETTLE * 10.1e-6)
    assert entry.start == pytest.approx(readout.IDLE + entry.settle)


def test_plan_without_time_constants_fails():
    with pytest.raises(noise.NoiseError, match="each corner"):
        noise.plan(1e-9, [], [])
    with pytest.raises(noise.NoiseError, match="each corner"):
        noise.plan(1e-9, [1e-6, 2e-6], [1e-7])


def test_plans_hold_at_every_corner(block):
    _, sizer, _ = block
    for entry in noise.plans(sizer):
        for corner in sizer.block.corners:
            figure = noise.hand(sizer, corner, entry.current)
            correlation = figure.log_tau + figure.column_tau
            assert entry.bandwidth(figure.log_tau) >= noise.BANDWIDTH
            assert entry.window >= noise.WINDOW * correlation
            assert entry.settle >= noise.SETTLE * correlation


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_title_line_first(deck):
    assert deck.splitlines()[0] == noise.TITLE


def test_deck_is_the_bench_preamble_and_its_own_control(block, deck):
    loaded, _, result = block
    title = tuple(deck.splitlines()[:3:2])
    lines = readout.preamble(loaded, result, title, lead_in=False, shared=False)
    preamble = "\n".join(lines) + "\n"
    assert deck.startswith(preamble)
    assert deck[len(preamble):].startswith(f"* Solver tolerance\n.options reltol={noise.RELTOL:g}\n\n"
                                           ".control\n")


def held(deck):
    """The deck's parameters with its alterparam lines applied."""
    for name, value in re.findall(r"^alterparam (tsig|frame)=(\S+)$", deck, re.M):
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1
    return deck


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_row_zero_stays_in_its_signal_phase(block, deck):
    _, sizer, _ = block
    text = held(deck)
    entries = noise.plans(sizer)
    stop = max(entry.stop for entry in entries)
    first = min(entry.start for entry in entries)
    vdd = parameters(text)["vdd"]
    high = {"rs0": vdd, "rsb0": 0.0, "mode0": vdd, "clamp_gate": vdd, "select_gate": 0.0}
    for row in range(1, topology.PIXELS_PER_COLUMN):
        high.update({f"rs{row}": 0.0, f"rsb{row}": vdd, f"mode{row}": vdd})
    for source in re.findall(r"^V(\S+) \S+ 0 dc \S+ pwl\($", text, re.M):
        points = pwl_points(text, source)
        assert not [time for time, _ in points if first < time < stop], source
    for source, level in high.items():
        points = pwl_points(text, source)
        assert level_at(points, first) == pytest.approx(level), source
        assert level_at(points, stop) == pytest.approx(level), source


def test_each_current_runs_with_and_without_shot_noise(block, deck):
    _, sizer, _ = block
    control = deck[deck.index(".control"):]
    for entry in noise.plans(sizer):
        part = control[control.index(f"alterparam iph0={entry.current:g}"):]
        assert part.index(f"alterparam tnoise={entry.step:g}") < part.index("tran ")
        runs = re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", part, re.M)[:2]
        for run in runs:
            assert [float(word) for word in run] == pytest.approx(
                [entry.step, entry.stop, entry.start, entry.step])
        assert part.index("alterparam shot=1") < part.index("rms_mv") < part.index(
            "alterparam shot=0") < part.index("floor_mv")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def printed(omit="", replace=None):
    """Output as ngspice prints it, with one figure left out or rewritten."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index, current in enumerate(noise.CURRENTS):
        for kind in noise.KINDS:
            for node in noise.NODES:
                name = noise.figure_name(node, kind, current)
                if name == omit:
                    continue
                value = (replace or {}).get(name, f"{0.1 + 0.01 * index:.8e}")
                lines.append(f"{name} = {value}")
    lines.append("Total analysis time (seconds) = 1.5")
    return "\n".join(lines) + "\n"


def test_printed_figures_read_in_volts():
    figures = noise.read_figures(printed())
    assert len(figures) == 12
    assert figures[("log", "rms", 10e-12)] == pytest.approx(0.1e-3)
    assert figures[("col", "floor", 100e-9)] == pytest.approx(0.12e-3)


def test_missing_figure_fails():
    with pytest.raises(noise.NoiseError, match="printed no col_rms_mv_1na"):
        noise.read_figures(printed(omit="col_rms_mv_1na"))


@pytest.mark.parametrize("value", ["nan", "1.2.3e-02", "", "-1.0e-02", "8.1e-02 mV"])
def test_garbled_figure_fails(value):
    with pytest.raises(noise.NoiseError, match="cannot be read"):
        noise.read_figures(printed(replace={"log_rms_mv_100na": value}))


def test_figure_printed_twice_fails():
    with pytest.raises(noise.NoiseError, match="twice"):
        noise.read_figures(printed() + "log_floor_mv_10pa = 1.0e-04\n")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_refers_column_noise_to_out(block):
    _, sizer, result = block
    figures = noise.read_figures(printed())
    text = noise.report(sizer, result, {"tt": figures}, "dawnlog noise design.toml")
    gains = result.figures["tt"]["hold_gain"] * result.figures["tt"]["buffer_gain"]
    row = next(line for line in text.splitlines() if line.startswith("tt") and "1 nA" in line)
    words = row.split()
    assert float(words[6]) == pytest.approx(0.11, abs=1e-4)
    assert float(words[8]) == pytest.approx(0.11 * gains, abs=1e-4)
    assert "MN1 is off" in text
    assert "dawnlog noise design.toml" in text


def test_build_writes_the_noise_bench_beside_readout(tmp_path):
    benches = tmp_path / "benches"
    status = cli.main(["build", str(write_design(tmp_path)), "--cells", str(tmp_path / "cells"),
                       "--benches", str(benches), "--folder", str(tmp_path / "build")])
    assert status == 0
    assert sorted(path.name for path in benches.iterdir()) == ["fpn.sp", "noise.sp", "readout.sp",
                                                               "slope.sp"]
    assert (benches / "noise.sp").read_text().startswith(noise.TITLE)


def test_noise_command_refuses_an_unknown_corner(tmp_path, capsys):
    status = cli.main(["noise", str(write_design(tmp_path)), "--corner", "warm",
                       "--folder", str(tmp_path / "build")])
    assert status == 1
    assert "no corner warm" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Hand comparison against ngspice
# ----------------------------------------------------------------------------

def test_log_noise_against_hand_figure(tmp_path, block, corners, ngspice):
    loaded, sizer, result = block
    corner = next(corner for corner in corners if corner.name == "tt")
    figures = noise.simulate(loaded, sizer, result, corner, tmp_path)
    hands = {current: noise.hand(sizer, "tt", current) for current in noise.CURRENTS}

    # Variance over the hand figure, averaged over the three currents: a window of
    # 50 correlation times leaves about 10 % on each, and a factor 2 stands clear
    ratios = [(figures[("log", "rms", current)] / hands[current].resistance) ** 2
              for current in noise.CURRENTS]
    assert 0.6 < sum(ratios) / len(ratios) < 1.5, ratios

    for current, figure in hands.items():
        log = figures[("log", "rms", current)]
        column = figures[("col", "rms", current)]
        assert column / log == pytest.approx(figure.column / figure.resistance, rel=0.15)
        assert figures[("log", "floor", current)] < 0.1 * log
        assert figures[("col", "floor", current)] < 0.1 * column
