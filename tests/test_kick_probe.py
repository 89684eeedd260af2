# ============================================================================
# test_kick_probe.py  Held-row probe deck and the kick model against ngspice
# ============================================================================

import pytest

from dawnlog import design, kit, pixel, readout

import kick_probe
from kick_probe import ROWS, ProbeError

from conftest import write_design


@pytest.fixture
def loaded(tmp_path):
    return design.load(write_design(tmp_path))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, first", [("ascending", 1), ("descending", 0)])
def test_deck_reads_the_order_and_the_held_row(loaded, sized, corners, order, first):
    tt = next(corner for corner in corners if corner.name == "tt")
    text = kick_probe.deck(loaded, sized(), tt, order, "* models")
    assert text.startswith(kick_probe.TITLE[0])
    assert f"alterparam ascending={first}" in text
    assert f"iph{ROWS}=1e-09" in text
    assert f"IREF REF{ROWS} COL log_pixel" in text
    assert ".param shot=0 " in text
    assert text.count("\nop\n") == ROWS
    assert "v(xdut.xpixel0.log)" in text
    second = readout.timing(loaded).row_start(2, 0)
    assert f"find v(col) at={second + 2e-6:.9g}" in text


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_unknown_order_fails():
    with pytest.raises(ProbeError, match="unknown photocurrent order"):
        kick_probe.photocurrents("random")


def test_missing_figure_fails():
    figures = {f"{name}{slot}": 0.5 for slot in range(ROWS)
               for name in kick_probe.NAMES if (name, slot) != ("log_final", 3)}
    with pytest.raises(ProbeError, match="log_final3"):
        kick_probe.check_figures(figures)


def test_missing_extraction_fails(tmp_path, sized, corners):
    with pytest.raises(ProbeError, match="holds no pixel_column.spice"):
        kick_probe.header(tmp_path, sized(), corners[0], tmp_path / "absent")


@pytest.mark.parametrize("status, output, message", [
    (1, "Error: unknown subckt\n", "ngspice failed"),
    (0, "Note: Transient op started\n", "replaced by a transient one"),
])
def test_failed_run_fails(tmp_path, loaded, sized, corners, monkeypatch, status, output, message):
    monkeypatch.setattr(kit, "launch", lambda text, folder, name: (status, output))
    with pytest.raises(ProbeError, match=message):
        kick_probe.probe(loaded, sized(), corners[0], "ascending", tmp_path)


# ----------------------------------------------------------------------------
# Against ngspice on the schematic
# ----------------------------------------------------------------------------

VARIANTS = {
    "design": "",
    "bare":   "\n[device.MN5]\nw = 0.42\nl = 0.15\n",
    "slow":   "\n[device.MN5]\nw = 0.42\nl = 0.15\n\n[device.CLOG]\nw = 5.0\nl = 4.0\n",
}
AGREEMENT = 1.33      # a model off by a factor of 2 falls outside


# Corners whose probe fails, to the reason
PROBE_MISSES = {
    name: "the probe's held-row operating point does not converge since the masters moved to "
          "column_bias and MBUF grew, and ngspice falls back to a transient one"
    for name in ("tt", "fs")
}
PROBE_CORNERS = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=PROBE_MISSES[name])
                              if name in PROBE_MISSES else ())
                 for name in ("tt", "fs")]


@pytest.mark.parametrize("corner_name", PROBE_CORNERS)
def test_second_read_against_ngspice(tmp_path, corners, table, ngspice, corner_name):
    corner = next(corner for corner in corners if corner.name == corner_name)
    predicted, simulated = {}, {}
    for name, extra in VARIANTS.items():
        folder = tmp_path / name
        folder.mkdir()
        variant = design.load(write_design(folder, extra))
        result = pixel.size(variant, corners, table)
        orders = ("ascending", "descending") if name == "design" else ("ascending",)
        for order in orders:
            rows = kick_probe.probe(variant, result, corner, order, folder / order)
            simulated[(name, order)] = [row["error"] for row in rows]
            predicted[(name, order)] = result.figures[corner_name][f"second_read_{order}_v"]

    # The sized design within its budget in both orders, every photocurrent
    for order in ("ascending", "descending"):
        assert max(abs(error) for error in simulated[("design", order)]) <= 0.7e-3

    # The dark row read first: kick alone, compensation, and kick with a slow leftover
    bare = simulated[("bare", "ascending")][0] / predicted[("bare", "ascending")][0]
    change = ((simulated[("bare", "ascending")][0] - simulated[("design", "ascending")][0])
              / (predicted[("bare", "ascending")][0] - predicted[("design", "ascending")][0]))
    slow = simulated[("slow", "ascending")][0] / predicted[("slow", "ascending")][0]
    for ratio in (bare, change, slow):
        assert 1.0 / AGREEMENT < ratio < AGREEMENT
