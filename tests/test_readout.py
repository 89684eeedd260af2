# ============================================================================
# test_readout.py  Readout testbench, its schedule and the shot noise source
# ============================================================================

import math
import re

import numpy as np
import pytest

from dawnlog import design, kit, readout, slope, topology
from dawnlog.kit import CHARGE, run_ngspice

from conftest import write_design


@pytest.fixture
def loaded(tmp_path):
    return design.load(write_design(tmp_path))


@pytest.fixture
def deck(loaded, sized):
    return readout.deck(loaded, sized())


# ----------------------------------------------------------------------------
# Shot noise amplitude, sqrt(q I / dt)
# ----------------------------------------------------------------------------

def test_shot_amplitude_by_hand():
    # 1 nA sampled every 10 ns: 1.602e-19 * 1e-9 / 1e-8 = 1.602e-20 A2, 126.6 pA rms
    assert readout.shot_amplitude(1e-9, 10e-9) == pytest.approx(126.57e-12, rel=1e-3)


def photocurrent_deck(shot, samples):
    source = readout.photocurrent_sources()[2].replace("PDW2", "0").replace("PDD2", "sense")
    stop = samples * readout.NOISE_STEP
    return "\n".join([
        "* shot noise of the bench's photocurrent source",
        f".param shot={shot} q={CHARGE:.10g} tnoise={readout.NOISE_STEP:g} iph2=1n ascending=1",
        source,
        "rsense sense 0 1",
        ".control",
        f"tran {readout.NOISE_STEP:g} {stop:g}",
        f"linearize v(sense)",
        "let mean = mean(v(sense))",
        "let spread = sqrt(mean((v(sense) - mean) * (v(sense) - mean)))",
        "echo mean = $&mean",
        "echo spread = $&spread",
        ".endc",
        ".end"]) + "\n"


def test_shot_noise_against_ngspice(tmp_path, ngspice):
    figures = run_ngspice(photocurrent_deck(1, 20000), tmp_path, "shot")
    assert figures["mean"] == pytest.approx(1e-9, rel=0.01)
    assert figures["spread"] == pytest.approx(readout.shot_amplitude(1e-9), rel=0.03)


def test_shot_noise_off(tmp_path, ngspice):
    figures = run_ngspice(photocurrent_deck(0, 2000), tmp_path, "quiet")
    assert figures["spread"] < 1e-15


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_each_row_read_again_one_frame_later(loaded):
    schedule = readout.timing(loaded)
    assert schedule.frame == pytest.approx(480 * 7.5e-6)
    for row in range(topology.PIXELS_PER_COLUMN):
        assert schedule.row_start(2, row) - schedule.row_start(1, row) == pytest.approx(3.6e-3)


def test_phases_in_order(loaded):
    phases = readout.timing(loaded).phases(2)
    assert [phase.name for phase in phases[:3]] == ["signal", "reference", "output"]
    assert [phase.node for phase in phases[:3]] == ["col", "out", "out"]
    for earlier, later in zip(phases, phases[1:]):
        assert earlier.end <= later.start + 1e-15
    assert phases[0].end - phases[0].start == pytest.approx(2.5e-6)


def test_stretched_second_read_keeps_first(loaded):
    nominal, stretched = readout.timing(loaded), readout.timing(loaded, readout.STRETCH)
    assert [p.start for p in stretched.phases(1)] == [p.start for p in nominal.phases(1)]
    reference = stretched.phases(2)[1]
    assert reference.end - reference.start == pytest.approx(25e-6)
    assert stretched.row_start(2, 0) == nominal.row_start(2, 0)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def parameters(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                values[name] = value
    scope = {}
    for name, value in values.items():
        scope[name] = float(eval(value.strip("{}"), {}, dict(scope)))
    return scope


def pwl_points(text, source):
    match = re.search(rf"^V{source} \S+ 0 dc \S+ pwl\(\n(.*?)\n\+ \)", text, re.M | re.S)
    assert match, f"no source V{source}"
    words = " ".join(line[1:] for line in match.group(1).splitlines()).split()
    scope = parameters(text)
    numbers = [float(eval(word.strip("{}"), {}, scope)) for word in words]
    return list(zip(numbers[0::2], numbers[1::2]))


def rising_edges(points):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0]


def test_title_line_first(deck):
    assert deck.splitlines()[0] == readout.TITLE
    assert deck.splitlines()[0].startswith("*")


def falling_edges(points):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 < v0]


def test_select_edges_follow_schedule(deck, loaded):
    schedule = readout.timing(loaded)
    for row in range(topology.PIXELS_PER_COLUMN):
        edges = rising_edges(pwl_points(deck, f"rs{row}"))
        assert edges == pytest.approx([schedule.row_start(1, row), schedule.row_start(2, row)])


def test_sixth_row_opens_each_pass_and_holds_the_frame(deck, loaded):
    schedule = readout.timing(loaded)
    rows = topology.PIXELS_PER_COLUMN
    points = pwl_points(deck, f"rs{readout.HOLD_ROW}")
    assert rising_edges(points) == pytest.approx([schedule.row_start(1, -1),
                                                  schedule.row_start(1, rows)])
    assert falling_edges(points) == pytest.approx(
        [schedule.row_start(1, 0) - readout.ROW_END, schedule.row_start(2, 0) - readout.ROW_END])
    mode = pwl_points(deck, f"mode{readout.HOLD_ROW}")
    assert falling_edges(mode) == pytest.approx(
        [schedule.row_start(pass_, -1) + schedule.phase + readout.MODE_DELAY for pass_ in (1, 2)])


def test_no_measured_pixel_read_outside_its_passes(deck, loaded):
    schedule = readout.timing(loaded)
    for row in range(topology.PIXELS_PER_COLUMN):
        edges = rising_edges(pwl_points(deck, f"rs{row}"))
        assert len(edges) == 2
        assert edges[1] - edges[0] == pytest.approx(schedule.frame)


def test_sixth_row_on_column_with_own_reference(deck):
    line = [line for line in deck.splitlines() if line.startswith(f"Xrow{readout.HOLD_ROW} ")]
    assert len(line) == 1
    words = line[0].split()
    nets = dict(zip(topology.PIXEL_PORTS, words[1:-1]))
    assert words[-1] == "log_pixel"
    assert nets["COL"] == "COL" and nets["VBREF"] == "IREF"
    assert nets["REF"] == f"REF{readout.HOLD_ROW}"
    assert parameters(deck)[f"iph{readout.HOLD_ROW}"] == pytest.approx(1e-9)


@pytest.mark.parametrize("order, expected", [
    ("ascending",  [10e-12, 100e-12, 1e-9, 10e-9, 100e-9]),
    ("descending", [100e-9, 10e-9, 1e-9, 100e-12, 10e-12]),
])
def test_both_orders_altered_in_turn(deck, order, expected):
    control = deck[deck.index(".control"):]
    section = control.split(f"* {order.capitalize()} order of photocurrent", 1)[1]
    ascending = float(re.search(r"alterparam ascending=(\S+)", section).group(1))
    scope = dict(parameters(deck), ascending=ascending)
    currents = []
    for row in range(topology.PIXELS_PER_COLUMN):
        line = re.search(rf"^Iph{row} PDW{row} PDD{row} dc \{{([^}}]*)\}}", deck, re.M).group(1)
        currents.append(eval(line, {}, scope))
    assert currents == pytest.approx(expected)


def test_a_darkened_decade_stays_dark_in_both_orders(deck):
    scope = dict(parameters(deck), iph0=0.0)
    for ascending, slot in ((1, 0), (0, 4)):
        line = re.search(rf"^Iph{slot} PDW{slot} PDD{slot} dc \{{([^}}]*)\}}", deck, re.M).group(1)
        assert eval(line, {}, dict(scope, ascending=ascending)) == 0.0


@pytest.mark.parametrize("order", readout.ORDERS)
def test_levels_taken_by_decade_in_each_order(loaded, order):
    schedule = readout.timing(loaded)
    ends = {phase.row: phase.end for phase in schedule.phases(1) if phase.name == "output"}
    lines = readout.output_levels(schedule, order)
    for decade, line in enumerate(lines):
        slot = decade if order == "ascending" else 4 - decade
        assert line.startswith(f"meas tran out_level{decade} ")
        assert float(line.split("at=")[1]) == pytest.approx(ends[slot])


def test_unknown_order_fails():
    with pytest.raises(ValueError, match="unknown photocurrent order"):
        readout.photocurrents("sideways")


def test_output_edges_follow_schedule(deck, loaded):
    schedule = readout.timing(loaded)
    starts = [phase.start for phase in schedule.phases(1) + schedule.phases(2)
              if phase.name == "output"]
    edges = rising_edges(pwl_points(deck, "select_gate"))
    assert all(any(abs(edge - start) < 1e-12 for edge in edges) for start in starts)


def test_supplies_from_vdd_and_biases_as_currents(deck):
    assert re.search(r"^Vsupply VDD +0 \{vdd\}$", deck, re.M)
    assert re.search(r"^Vbias +VDDB +0 \{vdd\}$", deck, re.M)
    assert re.search(r"^Vvddn VDDN 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^Vpd +VPD +0 \{vdd\}$", deck, re.M)
    assert re.search(r"^Ibias +IBIAS +0 \{ibias\}$", deck, re.M)
    assert re.search(r"^Iref +IREF +0 \{iref\}$", deck, re.M)
    assert re.search(r"^Ccol COL 0 1e-12$", deck, re.M)
    assert re.search(r"^Cout OUT 0 5e-13$", deck, re.M)


def test_photocurrents_one_decade_a_row(deck):
    scope = parameters(deck)
    assert [scope[f"iph{row}"] for row in range(5)] == pytest.approx(
        [10e-12, 100e-12, 1e-9, 10e-9, 100e-9])


def test_instance_ports_in_order(deck):
    words = " ".join(line.lstrip("+") for line in deck.splitlines()
                     if line.startswith(("Xdut", "+ ")) and "pwl" not in line).split()
    start = words.index("Xdut")
    end = words.index("pixel_column")
    ports = [port if port != "VSS" else "0" for port in topology.pixel_column_ports()]
    assert words[start + 1:end] == ports


@pytest.mark.parametrize("order", readout.ORDERS)
def test_frame_wait_runs_without_shot_noise(deck, order):
    control = deck[deck.index(".control"):]
    section = control.split(f"* {order.capitalize()} order of photocurrent", 1)[1]
    section = section.split(" order of photocurrent", 1)[0]
    first, rest = section.split("alterparam shot=0", 1)
    assert first.count("\ntran ") == 1
    assert rest.count("\ntran ") == 2


# ----------------------------------------------------------------------------
# Slope testbench
# ----------------------------------------------------------------------------

def test_slope_deck_writes_each_order_by_decade(loaded, sized):
    deck = readout.slope_deck(loaded, sized())
    assert f"Xrow{readout.HOLD_ROW} " in deck
    assert re.search(rf"^\.options reltol={readout.RELTOL:g}$", deck, re.M)
    for order in readout.ORDERS:
        written = re.findall(rf"^print out_level(\d) >>? {slope.levels_file(order)}$", deck, re.M)
        assert written == ["0", "1", "2", "3", "4"]


def test_tolerance_survives_reset(deck):
    # An 'option' line in the control section is dropped by reset
    control = deck[deck.index(".control"):]
    assert "reltol" not in control
    assert re.search(rf"^\.options reltol={readout.RELTOL:g}$", deck, re.M)
