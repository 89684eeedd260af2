# ============================================================================
# test_detector.py  Photodetector fit against its table and ngspice
# ============================================================================

import dataclasses
import math

import pytest

from dawnlog import characterise, models, topology
from dawnlog.kit import PREFIX, deck_header, run_ngspice

from conftest import CASES, synthetic_detector

CASE             = CASES / "table_detector.toml"
DETECTOR_CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
LOAD_ERROR       = 0.015                 # of the load current
WELL_ERROR       = 1e-3                  # V

# Second simulation: decades off the table's grid, and a local step either side.
# The local exponent at ss_cold is looser, since the fit's channel there
# ripples by 0.8 % about the kit's and its slope by 0.01.
POINTS           = (15e-12, 150e-12, 1.5e-9, 15e-9, 150e-9)
STEP             = 1.02
EXPONENT_SHARE   = 0.2                   # of the gain exponent's excess over one
DECADE_FLOOR     = 3e-3
LOCAL_FLOOR      = 0.01


@pytest.fixture(scope="module")
def case():
    return models.load(CASE).detector("tt")


def case_table(folder, line, replacement):
    """The case table with one line replaced, or removed for None."""
    text = CASE.read_text()
    start = text.index("[[detector]]")
    assert line in text[start:], line
    entry = text[start:].replace(line + "\n", "" if replacement is None else replacement + "\n")
    path = folder / "table.toml"
    path.write_text(text[:start] + entry)
    return path


# ----------------------------------------------------------------------------
# Junction geometry
# ----------------------------------------------------------------------------

def test_detector_junctions_match_the_extraction():
    """The extracted 4/4 um detector carries ad=1.16 pd=8.58 as=1.16 ps=8.58."""
    junctions = topology.detector_junctions(4.0)
    assert junctions == pytest.approx({"ad": 1.16, "pd": 8.58, "as": 1.16, "ps": 8.58})


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("photocurrent", [3e-12, 3e-10, 3e-8, 5e-7])
def test_gain_exponent_is_the_slope_of_the_load(case, photocurrent):
    low, high = photocurrent / 1.001, photocurrent * 1.001
    numeric = math.log(case.load(high) / case.load(low)) / math.log(high / low)
    assert case.gain_exponent(photocurrent) == pytest.approx(numeric, abs=1e-5)


@pytest.mark.parametrize("photocurrent", [1e-11, 1e-7])
def test_gain_exponent_in_the_weak_channel_limit(case, photocurrent):
    """(I_ph + I_ch m_j / m_c) / (I_ph + I_ch) with no dark current or roll-off."""
    detector = dataclasses.replace(case, dark_current=0.0, channel_rolloff=0.0,
                                   junction_current=1e-24, channel_current=1e-28, channel_slope=1.0)
    channel = detector.channel(detector.drop(photocurrent))
    assert channel > 0.01 * photocurrent
    expected = ((photocurrent + channel * detector.junction_slope / detector.channel_slope)
                / (photocurrent + channel))
    assert detector.gain_exponent(photocurrent) == pytest.approx(expected, rel=1e-9)


def test_decade_exponent_of_a_proportional_load():
    detector = synthetic_detector("tt", gain=2.0)
    assert detector.load(1e-9) == pytest.approx(2e-9, rel=1e-9)
    assert detector.decade_exponent(1e-9) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("photocurrent, inside", [(1e-12, True), (0.99e-12, False),
                                                  (1e-6, True), (1.01e-6, False), (0.0, False)])
def test_photocurrent_at_the_fitted_range(case, photocurrent, inside):
    if inside:
        assert case.load(photocurrent) > photocurrent
    else:
        with pytest.raises(models.ModelError, match="outside the detector's fitted range"):
            case.load(photocurrent)


# ----------------------------------------------------------------------------
# Missing and garbled entries
# ----------------------------------------------------------------------------

def test_missing_detector_corner_fails():
    with pytest.raises(models.ModelError, match="no photodetector fit at ss_cold"):
        models.load(CASE).detector("ss_cold")


@pytest.mark.parametrize("key", ["temp", "junction_current", "junction_slope", "dark_current",
                                 "channel_current", "channel_slope", "channel_rolloff",
                                 "photocurrent", "well_drop", "load_current"])
def test_detector_entry_without_a_value_fails(tmp_path, key):
    text = CASE.read_text()
    entry = text[text.index("[[detector]]"):].splitlines()
    line = next(line for line in entry if line.startswith(f"{key} "))
    with pytest.raises(models.ModelError, match=f"at tt has no {key}"):
        models.load(case_table(tmp_path, line, None))


@pytest.mark.parametrize("line, replacement, message", [
    ("channel_slope    = 0.601393", 'channel_slope    = "fast"', "channel_slope = 'fast'"),
    ("channel_rolloff  = 29.6943", "channel_rolloff  = nan", "channel_rolloff = nan"),
    ("junction_slope   = 1.36333", "junction_slope   = -1.36333", "not positive"),
    ("junction_current = 2.55523e-15", "junction_current = 0", "not positive"),
    ("dark_current     = 4.68721e-15", "dark_current     = -4.68721e-15", "negative dark current"),
    ("photocurrent     = [0, 1e-12, 1e-09, 1e-06]", "photocurrent     = [0, 1e-09, 1e-12, 1e-06]",
     "not rising"),
    ("photocurrent     = [0, 1e-12, 1e-09, 1e-06]", "photocurrent     = [0, 1e-12]",
     "unequal length"),
    ("well_drop        = [0.036632, 0.210756, 0.454086, 0.697725]", 'well_drop        = "high"',
     "well_drop that is not a list of numbers"),
    ('corner           = "tt"', "corner           = 1", "names no corner"),
])
def test_garbled_detector_entry_fails(tmp_path, line, replacement, message):
    with pytest.raises(models.ModelError, match=message):
        models.load(case_table(tmp_path, line, replacement))


def test_two_entries_at_one_corner_fail(tmp_path):
    text = CASE.read_text()
    entry = text[text.index("[[detector]]"):]
    path = tmp_path / "table.toml"
    path.write_text(text + "\n" + entry)
    with pytest.raises(models.ModelError, match="two photodetector entries at tt"):
        models.load(path)


# ----------------------------------------------------------------------------
# Committed table against its own ngspice points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", DETECTOR_CORNERS)
def test_fit_meets_the_table_points(table, corner):
    detector = table.detector(corner)
    lit = [index for index, current in enumerate(detector.photocurrent) if current > 0.0]
    assert len(lit) == len(characterise.PHOTOCURRENTS) - 1
    for index in lit:
        photocurrent = detector.photocurrent[index]
        load = detector.load(photocurrent)
        assert load == pytest.approx(detector.load_current[index], rel=LOAD_ERROR), photocurrent
        assert detector.drop(photocurrent) == pytest.approx(detector.well_drop[index], abs=WELL_ERROR)


# ----------------------------------------------------------------------------
# Gain exponent against a second ngspice run
# ----------------------------------------------------------------------------

def simulated_loads(corner, folder):
    """Load current at each point and a step either side, one detector for each, in one op."""
    currents = [current * scale for current in POINTS for scale in (1.0, 1.0 / STEP, STEP)]
    junctions = " ".join(f"{key}={value:g}" for key, value in topology.detector_junctions(4.0).items())
    lines = ["* photodetector gain exponent comparison", deck_header(corner),
             f"vpd vpd 0 {corner.vdd:g}"]
    for index, current in enumerate(currents):
        lines += [f"vlog{index} pdd{index} 0 {characterise.DETECTOR_DRAIN:g}",
                  f"iph{index} pdw{index} pdd{index} {current:.6e}",
                  f"xpd{index} pdd{index} pdw{index} vpd pdw{index} {PREFIX}pfet_01v8 "
                  f"w=4 l=4 nf=1 {junctions}"]
    lines += [".control", "op"]
    for index in range(len(currents)):
        lines += [f"let load_{index} = i(vlog{index})", f"echo load_{index} = $&load_{index}"]
    lines += [".endc", ".end"]
    figures = run_ngspice("\n".join(lines) + "\n", folder, "detector")
    loads = [figures[f"load_{index}"] for index in range(len(currents))]
    return [loads[3 * point:3 * point + 3] for point in range(len(POINTS))]


def exponent_tolerance(simulated, floor=DECADE_FLOOR):
    return EXPONENT_SHARE * abs(simulated - 1.0) + floor


@pytest.mark.parametrize("corner_name", DETECTOR_CORNERS)
def test_gain_exponent_against_ngspice(tmp_path, table, corners, corner_name, ngspice):
    corner = next(corner for corner in corners if corner.name == corner_name)
    detector = table.detector(corner_name)
    simulated = simulated_loads(corner, tmp_path)
    assert detector.width == 4.0 and detector.length == 4.0

    for photocurrent, (load, below, above) in zip(POINTS, simulated):
        assert detector.load(photocurrent) == pytest.approx(load, rel=LOAD_ERROR)
        local = math.log(above / below) / math.log(STEP ** 2)
        error = abs(detector.gain_exponent(photocurrent) - local)
        assert error <= exponent_tolerance(local, LOCAL_FLOOR), f"local exponent at {photocurrent:g} A"

    decades = []
    for low, (low_load, _, _), (high_load, _, _) in zip(POINTS, simulated, simulated[1:]):
        decade = math.log10(high_load / low_load)
        assert abs(detector.decade_exponent(low) - decade) <= exponent_tolerance(decade), \
            f"decade exponent from {low:g} A"
        decades.append(decade)

    # A doubled or negated excess would fail at the strongest decade
    strongest = max(decades, key=lambda decade: abs(decade - 1.0))
    for wrong in (1.0 + 2.0 * (strongest - 1.0), 1.0 - (strongest - 1.0)):
        assert abs(wrong - strongest) > exponent_tolerance(strongest)
