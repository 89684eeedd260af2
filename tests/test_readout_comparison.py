# ============================================================================
# test_readout_comparison.py  Predicted column levels, kick and leftover
# ============================================================================

import numpy as np
import pytest

from dawnlog import design, kit, pixel, readout, settling

from conftest import LIMITS, TABLE, write_design

CORNER = "tt"


def fixed(device, width, length, fingers=1):
    return f"\n[device.{device}]\nw  = {width:g}\nl  = {length:g}\nnf = {fingers}\n"


def corner_named(corners, name):
    return next(corner for corner in corners if corner.name == name)


def with_control(deck, lines):
    """The bench with its control section replaced."""
    body = deck[:deck.index(".control")]
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


ORDER = "ascending"


def with_probes(deck):
    """The bench in ascending order only, also writing LOG of pixel 0 over the
    second read and its level."""
    deck = deck[:deck.index("* Descending order of photocurrent")] + ".endc\n.end\n"
    second = f"wrdata {readout.order_file('second', ORDER)} v(col) v(out)"
    deck = deck.replace(second, second + "\nwrdata readout_log.txt v(xdut.xpixel0.log)")
    return deck.replace("let col_final0 = v(col)",
                        "let col_final0 = v(xdut.xpixel0.log)\n"
                        "echo log_level0 = $&col_final0\n"
                        "let col_final0 = v(col)")


def run_bench(tmp_path, name, result, loaded, corner):
    folder = tmp_path / name
    folder.mkdir()
    deck = with_probes(readout.deck(loaded, result, readout.run_header(folder, result, corner)))
    figures = kit.run_ngspice(deck.replace(".param vdd=1.8", f".param vdd={corner.vdd}"),
                              folder, "readout")
    return folder, figures


def second_read_errors(folder, loaded):
    """COL minus its operating point 2 us after each select edge of the second read."""
    schedule = readout.timing(loaded)
    waves = settling.read_table(folder / readout.order_file("second", ORDER),
                                ("time", "v(col)", "v(out)"))
    finals = settling.read_finals(folder / readout.order_file("final", ORDER), 5)
    errors = []
    for phase in schedule.phases(2):
        if phase.name == "signal":
            level = settling.interpolate(waves["time"], waves["v(col)"], phase.start + 2e-6)
            errors.append(level - finals[phase.row])
    return errors


# ----------------------------------------------------------------------------
# Column levels against an operating point
# ----------------------------------------------------------------------------

def test_column_levels_against_ngspice(tmp_path, sized, corners, ngspice):
    result = sized()
    corner = corner_named(corners, CORNER)
    loaded = design.load(write_design(tmp_path))
    lines = []
    for row in (0, 4):
        lines += [f"alterparam sel{row}=1", "reset", "op", f"echo column_{row} = $&v(col)",
                  f"alterparam sel{row}=0"]
    deck = with_control(readout.deck(loaded, result, readout.run_header(tmp_path, result, corner)), lines)
    figures = kit.run_ngspice(deck, tmp_path, "levels")
    predicted = result.figures[CORNER]["column_levels_v"]
    assert predicted[0] == pytest.approx(figures["column_0"], abs=0.015)
    assert predicted[-1] == pytest.approx(figures["column_4"], abs=0.015)
    assert predicted[-1] - predicted[0] == pytest.approx(figures["column_4"] - figures["column_0"],
                                                         rel=0.05)


# ----------------------------------------------------------------------------
# Kick, compensation and leftover against the bench's transient
# ----------------------------------------------------------------------------

def test_kick_compensation_and_leftover_against_ngspice(tmp_path, corners, table, ngspice):
    corner = corner_named(corners, CORNER)
    loaded = design.load(write_design(tmp_path))
    variants = {
        "bare":        fixed("MN5", 0.42, 0.15),
        "compensated": fixed("MN5", 0.92, 0.15),
        "slow":        fixed("MN5", 0.42, 0.15) + fixed("CLOG", 5.0, 4.0),
    }
    predicted, simulated, leftover = {}, {}, {}
    for name, extra in variants.items():
        folder = tmp_path / f"design_{name}"
        folder.mkdir()
        variant = design.load(write_design(folder, extra))
        result = pixel.size(variant, corners, table)
        predicted[name] = result.figures[CORNER]
        run, figures = run_bench(tmp_path, name, result, variant, corner)
        simulated[name] = second_read_errors(run, loaded)
        log = settling.read_table(run / "readout_log.txt", ("time", "v(xdut.xpixel0.log)"))
        before = readout.timing(loaded).row_start(2, -1)
        leftover[name] = (settling.interpolate(log["time"], log["v(xdut.xpixel0.log)"], before)
                          - figures["log_level0"])

    # Kick alone, 100 pA, where the leftover has died away
    kick = predicted["bare"]["second_read_errors_v"][1]
    assert 0.5 < simulated["bare"][1] / kick < 2.0

    # Compensation from 0.5 um more of MN5
    change = predicted["compensated"]["second_read_errors_v"][1] - kick
    assert 0.5 < (simulated["compensated"][1] - simulated["bare"][1]) / change < 2.0

    # Leftover of the dark pixel with a slow LOG, on LOG before the lead-in read
    ratio = predicted["slow"]["leftover_v"] / leftover["slow"]
    assert predicted["slow"]["leftover_v"] > 0.2e-3
    assert 0.5 < ratio < 2.0
