# ============================================================================
# test_column_bias.py  Shared bias masters, their sizes and currents
# ============================================================================

import re

import pytest

from dawnlog import design, netlist, readout, topology
from dawnlog.column import REFERENCE_DUTY
from dawnlog.front import SEGMENTS

from conftest import write_design


# ----------------------------------------------------------------------------
# Masters as multiples of the mirrored unit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [4, 1, 6])
def test_masters_are_bias_fingers_units(sized, count):
    result = sized(overrides={"bias_fingers": count})
    sizes = result.sizes
    unit = sizes["MLOAD"]
    assert (sizes["MBIAS"]["w"], sizes["MBIAS"]["l"]) == (unit["w"], unit["l"])
    assert sizes["MBIAS"]["nf"] == count
    segment = sizes["MP1"]
    assert (sizes["MREF"]["w"], sizes["MREF"]["l"]) == (segment["w"], segment["l"])
    assert sizes["MREF"]["nf"] == count * segment["nf"]


@pytest.mark.parametrize("count", [4, 1, 6])
def test_bench_currents_are_bias_fingers_units(sized, count):
    biases = sized(overrides={"bias_fingers": count}).biases
    assert biases["bias_fingers"] == count
    assert biases["ibias_a"] == pytest.approx(count * biases["bias_unit_a"], rel=1e-12)
    assert biases["iref_a"] == pytest.approx(count * biases["reference_segment_a"], rel=1e-12)


def test_column_mirrors_do_not_follow_bias_fingers(sized):
    one, six = sized(overrides={"bias_fingers": 1}), sized(overrides={"bias_fingers": 6})
    for name in ("MLOAD", "MSRC", "MP1", "MBUF", "CH"):
        assert one.sizes[name] == six.sizes[name]
    assert one.biases["bias_unit_a"] == six.biases["bias_unit_a"]
    assert one.biases["reference_segment_a"] == six.biases["reference_segment_a"]


def test_unit_current_sets_column_current(sized, tmp_path):
    result = sized()
    choices = design.load(write_design(tmp_path)).choices
    unit = result.biases["bias_unit_a"]
    assert result.sizes["MLOAD"]["nf"] * unit == pytest.approx(choices["column_current"])
    assert result.sizes["MSRC"]["nf"] * unit == pytest.approx(choices["buffer_current"])


@pytest.mark.parametrize("count", [4, 20])
def test_column_current_counts_a_fortieth_of_the_bias_cell(sized, count):
    result = sized(overrides={"bias_fingers": count})
    biases = result.biases
    shared = (biases["ibias_a"] + biases["iref_a"]) / topology.BIAS_COLUMNS
    for figures in result.figures.values():
        ratios = figures["mirror_ratios"]
        expected = ((ratios["MLOAD"] + ratios["MSRC"]) * biases["ibias_a"]
                    + REFERENCE_DUTY * SEGMENTS * ratios["MP1"] * biases["iref_a"] + shared)
        assert figures["column_current_a"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("count", [4, 1])
def test_mirror_ratios_follow_bias_fingers_at_tt(sized, count):
    result = sized(overrides={"bias_fingers": count})
    ratios = result.figures["tt"]["mirror_ratios"]
    sizes = result.sizes
    for mirror, master in (("MLOAD", "MBIAS"), ("MSRC", "MBIAS"), ("MP1", "MREF")):
        nominal = sizes[mirror]["nf"] / sizes[master]["nf"]
        assert ratios[mirror] == pytest.approx(nominal, rel=0.02), mirror


# ----------------------------------------------------------------------------
# Design file choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 2.5, -4])
def test_bias_fingers_not_a_count_fails(tmp_path, value):
    with pytest.raises(design.DesignError, match="bias_fingers must be a whole number"):
        design.load(write_design(tmp_path, overrides={"bias_fingers": value}))


def test_bias_fingers_as_text_fails(tmp_path):
    with pytest.raises(design.DesignError, match="bias_fingers must be a number"):
        design.load(write_design(tmp_path, overrides={"bias_fingers": "four"}))


def test_one_bias_finger_is_a_count(tmp_path):
    choices = design.load(write_design(tmp_path, overrides={"bias_fingers": 1})).choices
    assert choices["bias_fingers"] == 1 and isinstance(choices["bias_fingers"], int)


# ----------------------------------------------------------------------------
# Netlists and testbench
# ----------------------------------------------------------------------------

def subcircuit_lines(text, cell):
    body = text[text.index(f".subckt {cell} "):]
    return body[:body.index(".ends")].splitlines()


def test_column_bias_holds_both_masters(sized):
    result = sized()
    lines = subcircuit_lines(netlist.cells(result.sizes)["column_bias"], "column_bias")
    assert lines[0] == ".subckt column_bias VDD VSS IBIAS IREF"
    masters = {line.split()[0]: line.split() for line in lines[1:]}
    assert set(masters) == {"XMBIAS", "XMREF"}
    assert masters["XMBIAS"][1:5] == ["IBIAS", "IBIAS", "VDD", "VDD"]
    assert masters["XMREF"][1:5] == ["IREF", "IREF", "VDD", "VDD"]
    count = result.biases["bias_fingers"]
    assert f"nf={count}" in masters["XMBIAS"]
    assert f"nf={count * result.sizes['MP1']['nf']}" in masters["XMREF"]


def test_column_cell_has_no_masters(sized):
    text = netlist.cells(sized().sizes)["scds_column"]
    lines = subcircuit_lines(text, "scds_column")
    assert "IREF" not in lines[0].split()
    assert not [line for line in lines if line.startswith(("XMBIAS", "XMREF"))]
    assert "Xcolumn VDD VSS COL IBIAS VCLAMP CLAMP SEL OUT scds_column" in netlist.pixel_column()


def test_pixels_keep_iref_on_vbref():
    assert "IREF" in topology.pixel_column_ports()
    for index in range(topology.PIXELS_PER_COLUMN):
        nets = dict(zip(topology.PIXEL_PORTS, topology.pixel_connections(index)))
        assert nets["VBREF"] == "IREF"


def test_bench_has_one_bias_cell_beside_the_column(tmp_path, sized):
    loaded = design.load(write_design(tmp_path))
    result = sized()
    deck = readout.deck(loaded, result)
    assert re.findall(r"^X\S+ .* column_bias$", deck, re.M) == ["Xbias VDDB 0 IBIAS IREF column_bias"]
    values = dict(re.findall(r"\b(ibias|iref)=(\S+)", deck))
    assert float(values["ibias"]) == pytest.approx(result.biases["ibias_a"], rel=1e-5)
    assert float(values["iref"]) == pytest.approx(result.biases["iref_a"], rel=1e-5)


# ----------------------------------------------------------------------------
# Other columns on the shared lines
# ----------------------------------------------------------------------------

SHARED = {"MLOAD": ("IBIAS", "COL", 1),
          "MSRC":  ("IBIAS", "xdut.xcolumn.buf", 1),
          "MP1":   ("IREF", "xdut.ref", topology.PIXELS_PER_COLUMN)}


@pytest.fixture
def deck(tmp_path, sized):
    return readout.deck(design.load(write_design(tmp_path)), sized())


def standin(deck):
    """The other columns' devices of a deck, by device, with the net each drain follows.

    A deck without them, or with a device whose drain follows no net, fails."""
    followers = dict(re.findall(r"^E\w+ (\w+) 0 (\S+) 0 1$", deck, re.M))
    supplies = set(re.findall(r"^V\w+ +(\w+) +0 \{vdd\}$", deck, re.M))
    found = {}
    for name, drain, gate, source, body, words in re.findall(
            rf"^X(\w+)_{topology.BIAS_COLUMNS - 1} (\w+) (\w+) (\w+) (\w+) (.*)$", deck, re.M):
        assert drain in followers, f"{name} drain {drain} follows no net"
        assert source == body and source in supplies, f"{name} has no supply of its own"
        found[name] = {"gate": gate, "follows": followers[drain], "supply": source,
                       **dict(re.findall(r"\b(w|l|nf|m)=(\S+)", words))}
    assert found, "the deck holds no other columns on the shared lines"
    return found


def test_standin_holds_each_shared_device_as_sized(tmp_path, sized):
    result = sized()
    found = standin(readout.deck(design.load(write_design(tmp_path)), result))
    assert set(found) == set(SHARED)
    for name, (gate, follows, copies) in SHARED.items():
        size = result.sizes[name]
        entry = found[name]
        assert (entry["gate"], entry["follows"]) == (gate, follows), name
        assert float(entry["w"]) == pytest.approx(size["w"] * size["nf"]), name
        assert float(entry["l"]) == pytest.approx(size["l"]), name
        assert int(entry["nf"]) == size["nf"], name
        assert int(entry["m"]) == copies * (topology.BIAS_COLUMNS - 1), name


def test_standin_follows_a_fixed_size(tmp_path, sized):
    result = sized("[device.MLOAD]\nw = 2.0\nl = 2.0\nnf = 12\n"
                   "[device.MP1]\nw = 0.5\nl = 2.0\nnf = 1\n")
    found = standin(readout.deck(design.load(write_design(tmp_path)), result))
    assert (found["MLOAD"]["w"], found["MLOAD"]["nf"]) == ("24", "12")
    assert (found["MP1"]["w"], found["MP1"]["nf"]) == ("0.5", "1")


def test_standin_apart_from_the_measured_supply(deck):
    supply = {entry["supply"] for entry in standin(deck).values()}
    assert supply == {readout.SHARED_SUPPLY}
    assert re.search(r"^Vsupply VDD +0 \{vdd\}$", deck, re.M)
    assert readout.SHARED_SUPPLY != "VDD" and readout.BIAS_SUPPLY != "VDD"


def test_column_current_is_own_supply_and_a_fortieth_of_the_bias_cell(deck):
    assert re.search(rf"^Xbias {readout.BIAS_SUPPLY} 0 IBIAS IREF column_bias$", deck, re.M)
    figures = re.findall(r"^let column_current_ua = (.*)$", deck, re.M)
    assert figures == [f"-1e6*(supply_mean+bias_supply_mean/{topology.BIAS_COLUMNS})"] * 2
    means = dict(re.findall(r"^meas tran (\w+) avg i\((\w+)\)", deck, re.M))
    assert means == {"supply_mean": "vsupply", "bias_supply_mean": "vbias"}


def test_slope_deck_holds_the_standin(tmp_path, sized):
    deck = readout.slope_deck(design.load(write_design(tmp_path)), sized())
    assert set(standin(deck)) == set(SHARED)


def test_deck_without_standin_fails(tmp_path, sized):
    loaded, result = design.load(write_design(tmp_path)), sized()
    title = ("* bare  Column without its neighbours", "* bare.sp  A deck without the stand-in")
    bare = "\n".join(readout.preamble(loaded, result, title, shared=False))
    with pytest.raises(AssertionError, match="no other columns"):
        standin(bare)


def test_standin_drain_following_nothing_fails(deck):
    with pytest.raises(AssertionError, match="follows no net"):
        standin(re.sub(r"^Enbuf .*$", "", deck, flags=re.M))
