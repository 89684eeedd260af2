# ============================================================================
# test_heldout.py  Device model against ngspice at unfitted points
# ============================================================================

import importlib.util
import math
import time

import pytest

from dawnlog import characterise, ekv, heldout, kit, models
from dawnlog.heldout import HeldoutError, Point
from dawnlog.models import ModelError

from conftest import CASES, TABLE, synthetic_table

POINTS = heldout.read_points(CASES / "heldout_points.toml")
TT     = heldout.CORNERS[0]

# Multi-finger points of the pixel block and the design review, held out in bias
FINGER_POINTS = [point for point in POINTS if point.id.startswith("f")]
GRID_POINTS   = [point for point in POINTS if not point.id.startswith("f")]

# Points outside 15 % on the committed table: case id to (ratio, reason)
KNOWN_MISSES = {
    "tt-p01":       (0.78, "7.1 pA, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-n01":  (1.31, "1.6 pA at 30 mV of drain, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-n16":  (0.84, "1.4 nA, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-p01":  (0.22, "12 fA, mostly channel current deep in weak inversion at -40 C, far below the 10 pA least current of the blocks"),
    "ss_cold-p02":  (0.75, "2.2 pA, and one of the four fitted sizes around it, 1.0/0.18 um, misses by 31 % itself"),
    "ss_cold-p04":  (1.49, "0.15 pA, mostly channel current deep in weak inversion at -40 C, far below the 10 pA least current of the blocks"),
    "ss_cold-p13":  (1.16, "0.83 pA, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-p19":  (1.24, "0.14 pA, mostly channel current deep in weak inversion at -40 C, far below the 10 pA least current of the blocks"),
    "ss_cold-p28":  (0.71, "21 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ss_cold-l01":  (0.31, "14 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ss_cold-l10":  (0.56, "27 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ss_cold-l17":  (0.79, "1.1 nA, while the four fitted sizes around it agree within 1 %, so the blend across width and length misses"),
    "ss_cold-l19":  (0.12, "12 fA, mostly channel current deep in weak inversion at -40 C, far below the 10 pA least current of the blocks"),
    "ss_cold-l22":  (0.73, "30 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ss_cold-l28":  (0.40, "18 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ss_cold-h07":  (1.66, "87 pA beside the refused pfet_01v8_hvt bin at 0.42/0.5 um, where the kit's current at 0.42 um rises fourfold from 0.25 to 0.35 um and the blend cannot follow"),
    "ss_cold-h10":  (0.84, "0.77 pA, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-h13":  (1.15, "1.1 pA, while the four fitted sizes around it agree within 14 %, so the blend across width and length misses"),
    "ss_cold-h28":  (0.69, "27 fA of drain current, of which 0.3 or less reaches the source, so mostly leakage, which the fit leaves out"),
    "ff_hot-l16":   (1.16, "86 nA, while the four fitted sizes around it agree within 0.2 %, so the blend across width and length misses"),
    "sf-n16":      (1.24, "63 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 0.80 times four single fingers and one finger alone is within 1 %"),
    "sf-p04":      (0.81, "35 pA on two fingers, a size no block places and so not fitted at its count, where the kit gives 1.18 times two single fingers and one finger alone is within 5 %"),
    "sf-l16":      (0.60, "31 pA on four fingers, a size no block places and so not fitted at its count, where the kit gives 1.69 times four single fingers and one finger alone is within 1 %"),
    "sf-l17":      (0.68, "12 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 1.47 times four single fingers and one finger alone is within 1 %"),
    "sf-h10":      (0.83, "105 pA on two fingers, a size no block places and so not fitted at its count, where the kit gives 1.23 times two single fingers and one finger alone is within 2 %"),
    "sf-h22":      (0.85, "0.48 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 1.17 times four single fingers and one finger alone is within 1 %"),
    "fs-n16":      (0.79, "13 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 1.28 times four single fingers and one finger alone is within 2 %"),
    "fs-n17":      (0.83, "0.88 uA on four fingers, a size no block places and so not fitted at its count, where the kit gives 1.19 times four single fingers and one finger alone is within 2 %"),
    "fs-p01":      (0.82, "91 pA, while the four fitted sizes around it agree within 8 %, so the blend across width and length misses"),
    "fs-l16":      (1.40, "37 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 0.72 times four single fingers and one finger alone is within 1 %"),
    "fs-l17":      (1.17, "0.98 uA on four fingers, a size no block places and so not fitted at its count, where the kit gives 0.85 times four single fingers and one finger alone is within 1 %"),
    "fs-h10":      (1.29, "2.4 nA on two fingers, a size no block places and so not fitted at its count, where the kit gives 0.79 times two single fingers and one finger alone is within 3 %"),
    "fs-h11":      (1.23, "0.20 uA on two fingers, a size no block places and so not fitted at its count, where the kit gives 0.85 times two single fingers and one finger alone is within 5 %"),
    "fs-h22":      (1.16, "3.3 nA on four fingers, a size no block places and so not fitted at its count, where the kit gives 0.85 times four single fingers and one finger alone is within 2 %"),
}


def cases():
    """Every point at every corner, a listed miss marked to fail."""
    params = []
    for corner in heldout.CORNERS:
        for point in POINTS:
            case = f"{corner.name}-{point.id}"
            marks = ()
            if case in KNOWN_MISSES:
                ratio, reason = KNOWN_MISSES[case]
                marks = pytest.mark.xfail(strict=True, reason=f"ratio {ratio:.2f}, {reason}")
            params.append(pytest.param(case, id=case, marks=marks))
    return params


# ----------------------------------------------------------------------------
# Held-out run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def heldout_rows(tmp_path_factory):
    """All three corners against the committed table, once; the report goes to the run folder."""
    table = models.load(TABLE)
    folder = tmp_path_factory.mktemp("heldout")
    start = time.perf_counter()
    rows = heldout.run(table, heldout.CORNERS, POINTS, folder)
    text = heldout.report(rows) + f"\nRun time {time.perf_counter() - start:.1f} s\n"
    (folder / "report.txt").write_text(text)
    print(f"\n{text}Report in {folder / 'report.txt'}")
    return rows


@pytest.mark.parametrize("case", cases())
def test_heldout_point(heldout_rows, case):
    row = {row.case: row for row in heldout_rows}[case]
    assert row.within, (f"{case} ({row.point.kind} {row.point.width:g}/{row.point.length:g} "
                        f"nf {row.point.nf}, {row.region}, IC {row.predicted.inversion:.3g}): "
                        f"model over ngspice {row.ratio:.3f}")


def test_every_corner_has_every_region(heldout_rows):
    report = heldout.report(heldout_rows)
    for corner in heldout.CORNERS:
        for region in ekv.REGIONS:
            count = sum(1 for row in heldout_rows
                        if row.corner == corner.name and row.region == region)
            assert count > 0, f"no held-out point is {region} at {corner.name}"
            assert any(line.split()[:3] == [corner.name, region, str(count)]
                       for line in report.splitlines()), \
                f"report has no {corner.name} {region} line"


def test_known_misses_are_cases():
    names = {f"{corner.name}-{point.id}" for corner in heldout.CORNERS for point in POINTS}
    assert set(KNOWN_MISSES) <= names


def test_size_outside_the_fitted_range_fails(table):
    long = Point("n99", "nfet_01v8", 1.0, 20.0, 1, 0.9, 0.9, 0.0)
    wide = Point("p99", "pfet_01v8", 6.0, 1.0, 1, 0.9, 0.9, 0.0)
    with pytest.raises(ModelError, match="n99.*length 20 um"):
        heldout.predict(table, TT, long)
    with pytest.raises(ModelError, match="p99.*finger width 6 um"):
        heldout.predict(table, TT, wide)


# ----------------------------------------------------------------------------
# Points file
# ----------------------------------------------------------------------------

GOOD_POINT = """
[[point]]
id     = "n01"
kind   = "nfet_01v8"
width  = 1.0
length = 0.3
nf     = 2
vgs    = 0.6
vds    = 0.9
vsb    = 0.35
"""


def write_points(folder, text):
    path = folder / "points.toml"
    path.write_text(text)
    return path


def test_points_file_reads(tmp_path):
    (point,) = heldout.read_points(write_points(tmp_path, GOOD_POINT))
    assert point == Point("n01", "nfet_01v8", 1.0, 0.3, 2, 0.6, 0.9, 0.35)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(HeldoutError, match="points file not found"):
        heldout.read_points(tmp_path / "absent.toml")


def test_garbled_points_file_fails(tmp_path):
    path = write_points(tmp_path, GOOD_POINT + "[[point]\nid = \n")
    with pytest.raises(HeldoutError, match="cannot be parsed"):
        heldout.read_points(path)


BAD_POINTS = {
    "missing":        ("vsb    = 0.35", "",                          "has no vsb"),
    "text":           ("vgs    = 0.6", 'vgs    = "0.6"',             "vgs = '0.6', not a number"),
    "boolean":        ("vds    = 0.9", "vds    = true",              "vds = True, not a number"),
    "half_finger":    ("nf     = 2", "nf     = 1.5",                 "whole nf"),
    "zero_width":     ("width  = 1.0", "width  = 0.0",               "positive width"),
    "negative_drain": ("vds    = 0.9", "vds    = -0.9",              "vds above zero"),
    "unknown_kind":   ('kind   = "nfet_01v8"', 'kind   = "nfet_g5v0d10v5"', "unknown kind"),
    "no_id":          ('id     = "n01"', "",                         "without a plain id"),
    "unknown_key":    ("vsb    = 0.35", "vsb    = 0.35\nvbs    = 0.35", "unknown keys vbs"),
}


@pytest.mark.parametrize("old, new, message", BAD_POINTS.values(), ids=BAD_POINTS.keys())
def test_bad_point_fails(tmp_path, old, new, message):
    path = write_points(tmp_path, GOOD_POINT.replace(old, new))
    with pytest.raises(HeldoutError, match=message):
        heldout.read_points(path)


def test_points_file_without_points_fails(tmp_path):
    with pytest.raises(HeldoutError, match="lists no"):
        heldout.read_points(write_points(tmp_path, "# no points\n"))


def test_repeated_point_fails(tmp_path):
    with pytest.raises(HeldoutError, match="repeats point n01"):
        heldout.read_points(write_points(tmp_path, GOOD_POINT + GOOD_POINT))


def test_command_stops_on_a_garbled_points_file(capsys):
    status = heldout.main(["--points", str(CASES / "garbled.toml")])
    assert status == 2
    assert "cannot be parsed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Committed points
# ----------------------------------------------------------------------------

def test_points_file_is_the_generator_output():
    spec = importlib.util.spec_from_file_location("heldout_points", CASES / "heldout_points.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CASES / "heldout_points.toml").read_text() == generator.text()


@pytest.mark.parametrize("kind", heldout.KINDS)
def test_points_cover_each_kind(kind):
    points = [point for point in GRID_POINTS if point.kind == kind]
    assert 25 <= len(points) <= 35
    assert len({point.id[0] for point in points}) == 1
    assert any(point.nf > 1 for point in points)


def test_points_sit_off_the_grid():
    for point in GRID_POINTS:
        assert point.width not in characterise.WIDTHS, point
        assert point.length not in characterise.LENGTHS[point.kind], point
        assert kit.DEVICE_KINDS[point.kind]["lmin"] <= point.length, point


@pytest.mark.parametrize("kind, width, length, fingers", [
    ("pfet_01v8", 2.0, 2.0, 10), ("pfet_01v8_lvt", 1.3, 1.0, 2)])
def test_finger_points_sit_between_the_swept_drains(kind, width, length, fingers):
    points = [point for point in FINGER_POINTS
              if (point.kind, point.width, point.length, point.nf) == (kind, width, length, fingers)]
    assert len(points) >= 3
    assert any(point.vds == 0.9 for point in points), "no point at half VDD"
    for point in points:
        assert point.vds not in characterise.DRAIN_STEPS, point


def test_skewed_corners_are_held_out():
    assert {"sf", "fs"} <= {corner.name for corner in heldout.CORNERS}


def test_block_load_mirror_is_fitted_at_its_finger_count(table):
    for corner in heldout.CORNERS:
        device = table.device("pfet_01v8", 2.0, 2.0, corner, 10)
        assert device.own_fingers, corner.name
        assert not table.device("pfet_01v8_lvt", 1.3, 1.0, corner, 2).own_fingers


# ----------------------------------------------------------------------------
# Deck and comparison on a synthetic table
# ----------------------------------------------------------------------------

IS_SQUARE = 1e-7                         # A
SLOPE     = 1.4
THRESHOLD = 0.5                          # V

NFET = Point("n01", "nfet_01v8", 1.0, 0.3, 2, 0.3, 0.9, 0.35)
PFET = Point("p01", "pfet_01v8", 2.1, 0.6, 1, 1.2, 0.08, 1.4)


def test_deck_mirrors_the_pfet():
    lines = heldout.deck(TT, [NFET, PFET]).splitlines()
    assert lines[0].startswith("* dawnlog heldout tt")
    assert lines[1] == kit.deck_header(TT).splitlines()[0]
    for expected in ("vg_n01 g_n01 0 0.3", "vd_n01 d_n01 0 0.9", "vb_n01 b_n01 0 -0.35",
                     "vg_n01_step g_n01_step 0 0.32",
                     "x_n01 d_n01 g_n01 s_n01 b_n01 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2",
                     "vg_p01 g_p01 0 -1.2", "vd_p01 d_p01 0 -0.08", "vb_p01 b_p01 0 1.4",
                     "vs_p01 s_p01 0 0", "vg_p01_step g_p01_step 0 -1.22",
                     "echo p01_step = $&i(vd_p01_step)"):
        assert expected in lines
    assert sum(line.startswith("x_") for line in lines) == 4


def model_figures(table, corner, points):
    """Drain source currents as ngspice would print them, taken from the model."""
    figures = {}
    for point in points:
        device = table.device(point.kind, point.width, point.length, corner, point.nf)
        for tag, gate in heldout.instances(point):
            current = device.current(gate, point.vds, point.vsb)
            figures[tag] = -current if point.kind == "nfet_01v8" else current
    return figures


def test_model_against_itself(monkeypatch, tmp_path):
    table = synthetic_table(IS_SQUARE, SLOPE, THRESHOLD)
    monkeypatch.setattr(heldout, "run_ngspice",
                        lambda deck, folder, name: model_figures(table, TT, [NFET, PFET]))
    rows = heldout.compare(table, TT, [NFET, PFET], tmp_path)
    assert [row.region for row in rows] == ["weak", "strong"]
    assert all(row.ratio == pytest.approx(1.0) for row in rows)
    assert rows[0].slope_error == pytest.approx(0.0, abs=1e-6)
    swing = heldout.slope(rows[0].predicted.current, rows[0].predicted.step)
    assert swing == pytest.approx(1000.0 * SLOPE * TT.ut * math.log(10), rel=0.05)
    text = heldout.report(rows)
    assert "tt        moderate       0         none" in text
    assert text.rstrip().endswith("none")


@pytest.mark.parametrize("change, message", [
    ({"n01": None},          "n01 printed no current"),
    ({"n01_step": 0.0},      "n01_step has current 0.0"),
    ({"p01": math.nan},      "p01 has current nan"),
    ({"p01": -1e-6},         "p01 has current -1e-06"),
    ({"n01_step": -1e-12},   "n01 does not rise over the 20 mV gate step"),
], ids=["missing", "zero", "nan", "reversed", "flat"])
def test_bad_simulated_current_fails(monkeypatch, tmp_path, change, message):
    table = synthetic_table(IS_SQUARE, SLOPE, THRESHOLD)
    figures = model_figures(table, TT, [NFET, PFET])
    for tag, value in change.items():
        if value is None:
            del figures[tag]
        else:
            figures[tag] = value
    monkeypatch.setattr(heldout, "run_ngspice", lambda deck, folder, name: figures)
    with pytest.raises(HeldoutError, match=message):
        heldout.compare(table, TT, [NFET, PFET], tmp_path)


def test_report_lists_points_outside_tolerance(monkeypatch, tmp_path):
    table = synthetic_table(IS_SQUARE, SLOPE, THRESHOLD)
    figures = model_figures(table, TT, [NFET, PFET])
    figures["p01"] *= 1.25
    figures["p01_step"] *= 1.25
    monkeypatch.setattr(heldout, "run_ngspice", lambda deck, folder, name: figures)
    rows = heldout.compare(table, TT, [NFET, PFET], tmp_path)
    assert [row.within for row in rows] == [True, False]
    lines = heldout.report(rows).splitlines()
    assert lines[-1].startswith("tt-p01         strong    ratio  0.800")
    assert "tt        strong         1        0.800  p01" in lines


def test_region_bounds():
    assert ekv.region(0.099) == "weak"
    assert ekv.region(0.1) == "moderate"
    assert ekv.region(10.0) == "moderate"
    assert ekv.region(10.01) == "strong"
    assert ekv.region(float(ekv.interpolation(-20.0))) == "weak"
