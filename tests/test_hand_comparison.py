# ============================================================================
# test_hand_comparison.py  Predicted load slope against ngspice
# ============================================================================

import math

import pytest

from dawnlog import kit, pixel
from dawnlog.kit import PREFIX, deck_header, run_ngspice

CURRENTS = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)


def swept_levels(corner, size, folder):
    """Gate voltage of the diode-connected load at each current, from ngspice."""
    lines = ["* load slope hand comparison", deck_header(corner),
             f"iload 0 log {CURRENTS[0]:g}",
             f"xload log log 0 0 {PREFIX}nfet_01v8 w={size['w'] * size['nf']:g} l={size['l']:g}",
             ".control"]
    for index, current in enumerate(CURRENTS):
        lines += [f"alter iload dc = {current:g}", "op", f"echo level_{index} = $&v(log)"]
    lines += [".endc", ".end"]
    figures = run_ngspice("\n".join(lines) + "\n", folder, "load")
    return [figures[f"level_{index}"] for index in range(len(CURRENTS))]


def test_load_slope_against_ngspice(tmp_path, sized, corners, ngspice):
    result = sized()
    corner = next(corner for corner in corners if corner.name == "tt")
    size = result.sizes["MN2"]
    simulated = swept_levels(corner, size, tmp_path)
    simulated_slopes = [b - a for a, b in zip(simulated, simulated[1:])]

    from dawnlog import design, models
    from conftest import TABLE, write_design
    sizer = pixel.PixelSizer(design.load(write_design(tmp_path)), corners, models.load(TABLE))
    sizer.sizes["MN2"] = size
    predicted = [sizer.log_level("tt", current) for current in CURRENTS]
    predicted_slopes = [b - a for a, b in zip(predicted, predicted[1:])]

    # Hand figure for the weak-inversion decades, n UT ln 10
    fit = sizer.fit("MN2", "tt", "diode")
    hand = fit.n * corner.ut * math.log(10)
    assert 0.07 < hand < 0.10

    for low_decade, (model, spice) in enumerate(zip(predicted_slopes, simulated_slopes)):
        assert model == pytest.approx(spice, rel=0.10), f"decade {low_decade}"
    for spice in simulated_slopes[:3]:
        assert spice == pytest.approx(hand, rel=0.10)
