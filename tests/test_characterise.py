# ============================================================================
# test_characterise.py  Device fit recovery and sweep reading
# ============================================================================

import math

import numpy as np
import pytest

from dawnlog import characterise, ekv, kit, models
from dawnlog.kit import KitError, thermal_voltage

UT    = thermal_voltage(27)
RATIO = 2.0


def sweep_points():
    gate = np.arange(characterise.GATE_START, characterise.GATE_STOP + 1e-9, characterise.GATE_STEP)
    grids = np.meshgrid(characterise.DRAIN_STEPS, characterise.BODY_STEPS, gate, indexing="ij")
    drain, body, gate = (grid.ravel() for grid in grids)
    return gate, drain, body


def known_coefficients():
    """Threshold 0.55 V with 40 mV/V of DIBL and a body term, n 1.35, IS 600 nA."""
    coefficients = np.zeros((3, ekv.TERM_COUNT))
    nodes = np.asarray(ekv.DRAIN_NODES)
    body = len(ekv.DRAIN_NODES)
    coefficients[0, :body] = math.log(6e-7) + 0.05 * nodes
    coefficients[1, :body] = 1.35
    coefficients[1, body] = -0.1
    coefficients[2, :body] = 0.55 - 0.04 * nodes
    coefficients[2, body] = 0.45
    return coefficients


def synthetic_current(coefficients, weights, gate, drain, body, leakage=1e-15):
    return RATIO * np.exp(ekv.log_current_square(coefficients, weights, gate, drain, body, UT)) + leakage


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_a_known_device():
    gate, drain, body = sweep_points()
    coefficients = known_coefficients()
    weights = np.zeros(characterise.SHAPE_COUNT)
    current = synthetic_current(coefficients, weights, gate, drain, body)
    found, found_weights, rms, worst = characterise.fit_device(gate, drain, body, current, RATIO, UT)
    assert rms < 0.01
    assert max(worst.values()) < 0.03
    for vds, vsb in ((1.98, 0.0), (0.1, 0.8)):
        slope = ekv.bias_parameters(found, vds, vsb)[1]
        assert slope == pytest.approx(float(ekv.bias_parameters(coefficients, vds, vsb)[1]), abs=0.02)
    # Threshold and specific current trade off, so only the saturated pair is held
    threshold = ekv.bias_parameters(found, 1.98, 0.0)[2]
    assert threshold == pytest.approx(float(ekv.bias_parameters(coefficients, 1.98, 0.0)[2]), abs=0.01)


def test_fit_follows_a_bent_curve():
    """A moderate-inversion bend, as the kit's pfet_01v8 shows, lands in the shape terms."""
    gate, drain, body = sweep_points()
    coefficients = known_coefficients()
    weights = np.zeros(characterise.SHAPE_COUNT)
    weights[3] = -0.6
    current = synthetic_current(coefficients, weights, gate, drain, body)
    _, _, rms, worst = characterise.fit_device(gate, drain, body, current, RATIO, UT)
    assert rms < 0.02
    assert worst["weak"] < 0.05 and worst["moderate"] < 0.05


def test_fit_that_misses_fails():
    gate, drain, body = sweep_points()
    current = 1e-9 * (1.0 + np.sin(40 * gate) ** 2) * np.exp(gate) * (1 + drain)
    with pytest.raises(KitError):
        characterise.fit_device(gate, drain, body, current, RATIO, UT)


def test_flat_sweep_fails():
    gate, drain, body = sweep_points()
    with pytest.raises(KitError, match="too few points"):
        characterise.fit_device(gate, drain, body, np.full_like(gate, 1e-15), RATIO, UT)


def test_foot_and_left_of_it_are_dropped():
    gate, drain, body = sweep_points()
    current = synthetic_current(known_coefficients(), np.zeros(characterise.SHAPE_COUNT),
                                gate, drain, body)
    # Drain leakage rising as the gate turns off, as a pfet shows
    current = current + 1e-12 * np.exp(-4 * gate)
    keep = characterise.above_leakage(gate, drain, body, current)
    curve = (drain == 1.98) & (body == 0.0)
    foot = gate[curve][np.argmin(current[curve])]
    assert not np.any(keep & curve & (gate <= foot))
    assert np.all(current[keep & curve] > characterise.LEAKAGE_MARGIN * current[curve].min())


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12 0.0\n0.1 garbled\n")
    with pytest.raises(KitError, match="cannot be read"):
        characterise.read_sweep(path, 1)


def test_sweep_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-12\n0.1 2e-12\n")
    with pytest.raises(KitError, match="columns"):
        characterise.read_sweep(path, 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(KitError):
        characterise.read_sweep(tmp_path / "absent.txt", 1)


def test_model_corners_merge_supplies():
    from dawnlog.kit import Corner
    corners = [Corner("tt", "tt", 1.8, 27), Corner("tt", "tt", 1.2, 27),
               Corner("ss_cold", "ss", 1.62, -40), Corner("ss_hot", "ss", 1.2, 85)]
    merged = kit.model_corners(corners)
    assert [(corner.process, corner.temp) for corner in merged] == [("tt", 27), ("ss", -40), ("ss", 85)]


# ----------------------------------------------------------------------------
# Photodetector fit
# ----------------------------------------------------------------------------

# Junction, dark current and channel like the kit's at tt, and at ff 85 C
# where the drain's dark current is as large as the junction's saturation current
DETECTOR_CASES = {
    "tt":     (27.0, {"junction_current": 2.5e-15, "junction_slope": 1.36, "dark_current": 4.7e-15,
                      "channel_current": 2.5e-21, "channel_slope": 0.60, "channel_rolloff": 30.0}),
    "ff_hot": (85.0, {"junction_current": 1.2e-12, "junction_slope": 1.36, "dark_current": 1.25e-12,
                      "channel_current": 2.3e-17, "channel_slope": 0.68, "channel_rolloff": 21.0}),
}


def detector_sweep(values, ut):
    """Well drop and load current of known values at the swept photocurrents."""
    photocurrent = np.array(characterise.PHOTOCURRENTS)
    drop = models.detector_drop(photocurrent, values["dark_current"], values["junction_current"],
                                values["junction_slope"], ut)
    channel = models.detector_channel(drop, values["channel_current"], values["channel_slope"],
                                      values["channel_rolloff"], ut)
    return photocurrent, drop, photocurrent + values["dark_current"] + channel


@pytest.mark.parametrize("case", DETECTOR_CASES)
def test_detector_fit_recovers_known_values(case):
    temp, values = DETECTOR_CASES[case]
    ut = thermal_voltage(temp)
    fit = characterise.fit_detector(*detector_sweep(values, ut), ut)
    for key, value in values.items():
        assert fit[key] == pytest.approx(value, rel=1e-4), key
    assert fit["well_error"] < 1e-7 and fit["load_error"] < 1e-6
    characterise.check_detector(fit, max(characterise.PHOTOCURRENTS), ut)


def test_detector_fit_follows_a_pure_exponential_channel():
    temp, values = DETECTOR_CASES["tt"]
    values = {**values, "channel_current": 1e-16, "channel_slope": 1.2, "channel_rolloff": 0.0}
    ut = thermal_voltage(temp)
    fit = characterise.fit_detector(*detector_sweep(values, ut), ut)
    assert fit["channel_slope"] == pytest.approx(1.2, rel=1e-4)
    assert fit["channel_rolloff"] == pytest.approx(0.0, abs=1e-3)


def test_detector_without_a_resolved_channel_fails():
    temp, values = DETECTOR_CASES["tt"]
    ut = thermal_voltage(temp)
    photocurrent, drop, _ = detector_sweep(values, ut)
    with pytest.raises(KitError, match="too few to fit"):
        characterise.fit_detector(photocurrent, drop, photocurrent + values["dark_current"], ut)


def test_detector_sweep_without_a_dark_point_fails():
    temp, values = DETECTOR_CASES["tt"]
    ut = thermal_voltage(temp)
    photocurrent, drop, load = detector_sweep(values, ut)
    with pytest.raises(KitError, match="one dark point"):
        characterise.fit_detector(photocurrent[1:], drop[1:], load[1:], ut)


def accepted_fit(**changes):
    temp, values = DETECTOR_CASES["tt"]
    return {**values, "well_error": 1e-4, "load_error": 1e-3, **changes}, thermal_voltage(temp)


@pytest.mark.parametrize("key, limit", [("well_error", characterise.WELL_ERROR_MAX),
                                        ("load_error", characterise.LOAD_ERROR_MAX)])
def test_detector_fit_errors_at_their_limits(key, limit):
    greatest = max(characterise.PHOTOCURRENTS)
    fit, ut = accepted_fit(**{key: limit})
    characterise.check_detector(fit, greatest, ut)
    fit, ut = accepted_fit(**{key: limit * 1.001})
    with pytest.raises(KitError, match="misses"):
        characterise.check_detector(fit, greatest, ut)


def test_detector_channel_turning_over_fails():
    fit, ut = accepted_fit(channel_rolloff=80.0)
    with pytest.raises(KitError, match="falls as the well drop grows"):
        characterise.check_detector(fit, max(characterise.PHOTOCURRENTS), ut)


def detector_figures(load=1e-9, supply=1e-9):
    figures = {}
    for index in range(len(characterise.PHOTOCURRENTS)):
        figures.update({f"well_{index}": 0.4, f"load_{index}": load, f"supply_{index}": supply})
    return figures


def test_detector_run_missing_a_figure_fails():
    figures = detector_figures()
    del figures["supply_7"]
    with pytest.raises(KitError, match="printed no supply_7"):
        characterise.detector_points(figures, "tt")


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_supply_apart_from_load(sign):
    allowed = characterise.SUPPLY_TOLERANCE * 1e-9 + characterise.SUPPLY_FLOOR
    characterise.detector_points(detector_figures(supply=1e-9 + sign * 0.99 * allowed), "tt")
    with pytest.raises(KitError, match="from VPD"):
        characterise.detector_points(detector_figures(supply=1e-9 + sign * 1.01 * allowed), "tt")


def test_detector_deck_draws_the_schematic_junctions():
    from dawnlog import netlist, topology
    from dawnlog.kit import Corner
    deck = characterise.detector_deck(Corner("tt", "tt", 1.8, 27), 4.0, 4.0)
    schematic = netlist.device_line(topology.DEVICES["PD"], {"w": 4.0, "l": 4.0, "nf": 1})
    for part in ("ad=1.16", "pd=8.58", "as=1.16", "ps=8.58"):
        assert part in deck.split() and part in schematic.split()


# ----------------------------------------------------------------------------
# Multi-finger fits
# ----------------------------------------------------------------------------

def test_sweep_deck_draws_a_finger_device_whole():
    from dawnlog.kit import Corner
    text = characterise.sweep_deck(Corner("sf", "sf", 1.8, 27),
                                   [("pfet_01v8", 1.0, 2.0, 1), ("pfet_01v8", 2.0, 2.0, 10)])
    lines = text.splitlines()
    assert "x_pfet_01v8_w1_l2 n_pfet_01v8_w1_l2 gp 0 bp sky130_fd_pr__pfet_01v8 w=1 l=2" in lines
    assert ("x_pfet_01v8_w2_l2_f10 n_pfet_01v8_w2_l2_f10 gp 0 bp sky130_fd_pr__pfet_01v8 "
            "w=20 l=2 nf=10") in lines
    assert "i(vs_pfet_01v8_w2_l2_f10)" in text


@pytest.mark.parametrize("fingers", [1, 4])
def test_finger_fit_is_per_square_of_all_fingers(fingers):
    gate, drain, body = sweep_points()
    coefficients = known_coefficients()
    current = fingers * synthetic_current(coefficients, np.zeros(characterise.SHAPE_COUNT),
                                          gate, drain, body)
    # RATIO is W/L of one finger of 2/1 um
    entry = characterise.fit_entry(("nfet_01v8", 2.0, 1.0, fingers, "tt", 27.0,
                                    gate, drain, body, current))
    assert entry["fingers"] == fingers
    assert entry["rms_error"] < 0.01
    found = np.array([entry["log_is"], entry["slope"], entry["threshold"]])
    assert ekv.bias_parameters(found, 1.98, 0.0)[2] == pytest.approx(
        float(ekv.bias_parameters(coefficients, 1.98, 0.0)[2]), abs=0.01)


def written_table(tmp_path, fingers):
    gate, drain, body = sweep_points()
    current = fingers * synthetic_current(known_coefficients(), np.zeros(characterise.SHAPE_COUNT),
                                          gate, drain, body)
    fits = [characterise.fit_entry((kind, width, 1.0, count, "tt", 27.0, gate, drain, body,
                                    current / count * (fingers if count == 1 else 1)))
            for kind, width, count in (("nfet_01v8", 0.42, 1), ("nfet_01v8", 5.0, 1),
                                       ("nfet_01v8", 2.0, fingers))]
    for fit in fits:
        fit["refused"] = ""
    path = tmp_path / "devices.toml"
    characterise.write_table(path, fits, [], ["one.limits.toml"])
    return path


def test_written_finger_fit_reads_back(tmp_path):
    path = written_table(tmp_path, 4)
    text = path.read_text()
    assert text.count("fingers        = 4\n") == 1
    assert "fingers        = 1" not in text
    table = models.load(path)
    corner = kit.Corner("tt", "tt", 1.8, 27)
    assert table.device("nfet_01v8", 2.0, 1.0, corner, 4).own_fingers
    rows, detectors = characterise.read_table(path)
    assert [row.get("fingers", 1) for row in rows] == [1, 1]
    assert detectors == []


def test_table_rewritten_from_its_rows_is_unchanged(tmp_path):
    path = written_table(tmp_path, 4)
    rows, detectors = characterise.read_table(path)
    again = tmp_path / "again.toml"
    characterise.write_table(again, rows, detectors, ["one.limits.toml"])
    assert again.read_text() == path.read_text().rsplit("\n[[fit]]", 1)[0]


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[[fit]\n", "cannot be parsed"),
    ('[model]\nbody = 0.8\n\n[[fit]]\nkind = "nfet_01v8"\nfingers = 4\n', "no one-finger fit"),
], ids=["missing", "garbled", "fingers_only"])
def test_unreadable_table_stops_the_finger_fits(tmp_path, text, message):
    path = tmp_path / "devices.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=message):
        characterise.read_table(path)


def test_unfitted_finger_size_is_lost():
    fits = [{"kind": "pfet_01v8", "width": 2.0, "length": 2.0, "fingers": 10, "process": "sf",
             "temp": 27.0, "unfit": "too few points", "refused": ""}]
    with pytest.raises(KitError, match="w=2 l=2 nf=10 at sf 27 C: too few points"):
        characterise.check_lost(fits)
    fits[0]["refused"] = "bin out of range"
    characterise.check_lost(fits)
