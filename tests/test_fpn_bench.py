# ============================================================================
# test_fpn_bench.py  Statistics and deck of the fpn testbench
# ============================================================================

import math
import statistics

import pytest

from dawnlog import design, fpn_bench, runlog
from dawnlog.fpn_bench import COLUMNS, FpnError

from conftest import DESIGN

GAIN      = 0.95
SIGNAL    = 0.60        # V, COL at 1 nA before mismatch
REFERENCE = 0.80        # V, COL in the reference phase
BRIGHT    = 0.66        # V, COL of the gain row a decade brighter
BASE      = 0.80        # V, VCLAMP plus the buffer's source-gate voltage


def spread(count, sigma, phase=0.0):
    """Count values of mean zero and sample sigma exactly sigma."""
    raw = [math.sin(2.0 * math.pi * (index + phase) / count + 0.3) for index in range(count)]
    mean = statistics.fmean(raw)
    scale = sigma / statistics.stdev(raw)
    return [(value - mean) * scale for value in raw]


def levels(raw_sigma=0.025, corrected_sigma=0.005, gain=GAIN, count=COLUMNS):
    """Print-file values of count columns with the given sigmas referred to COL.

    A pixel's offset moves its signal and reference levels alike, and the
    column's own offset lands on OUT after the gain."""
    pixel = spread(count, raw_sigma)
    column = spread(count, corrected_sigma * gain, phase=0.37)
    values = {name: [] for name in fpn_bench.FIGURES}
    for index in range(count):
        values["col_sig"].append(SIGNAL + pixel[index])
        values["col_ref"].append(REFERENCE + pixel[index])
        values["out_level"].append(BASE + gain * (REFERENCE - SIGNAL) + column[index])
        values["gain_col_sig"].append(BRIGHT + pixel[index])
        values["gain_col_ref"].append(REFERENCE + pixel[index])
        values["gain_out_level"].append(BASE + gain * (REFERENCE - BRIGHT) + column[index])
    return values


def text(values):
    lines = []
    for index in range(len(values["col_sig"])):
        for name in fpn_bench.FIGURES:
            lines.append(f"{name}{index} = {values[name][index]:.9e}")
    return "\n".join(lines) + "\n"


def write(folder, values):
    path = folder / fpn_bench.LEVELS_FILE
    path.write_text(text(values))
    return path


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_recover_sigmas_and_gain():
    result = fpn_bench.figures(levels(0.025, 0.005))
    assert result["fpn_gain"] == pytest.approx(GAIN, rel=1e-9)
    assert result["fpn_raw_mv"] == pytest.approx(25.0, rel=1e-9)
    assert result["fpn_corr_mv"] == pytest.approx(5.0, rel=1e-9)
    assert result["fpn_ratio"] == pytest.approx(0.2, rel=1e-9)


def test_corrected_sigma_is_referred_to_column():
    high = fpn_bench.figures(levels(0.025, 0.005, gain=0.98))
    low = fpn_bench.figures(levels(0.025, 0.005, gain=0.60))
    assert high["fpn_corr_mv"] == pytest.approx(low["fpn_corr_mv"], rel=1e-9)
    assert low["fpn_gain"] == pytest.approx(0.60, rel=1e-9)


@pytest.mark.parametrize("corrected, above", [(0.005997, False), (0.006003, True)])
def test_ratio_either_side_of_limit(corrected, above):
    ratio = fpn_bench.figures(levels(0.020, corrected))["fpn_ratio"]
    assert ratio == pytest.approx(corrected / 0.020, rel=1e-9)
    assert (ratio > 0.3) is above


def reversed_columns(values):
    return {name: column[::-1] for name, column in values.items()}


@pytest.mark.parametrize("column", [3, COLUMNS - 4])
def test_one_outlier_on_out_in_either_half(column):
    clean = fpn_bench.figures(levels())
    values = levels()
    for name in ("out_level", "gain_out_level"):
        values[name][column] += 0.05
    result = fpn_bench.figures(values)
    expected = statistics.stdev(values["out_level"]) / GAIN
    assert result["fpn_corr_mv"] == pytest.approx(1e3 * expected, rel=1e-9)
    assert result["fpn_corr_mv"] > 1.5 * clean["fpn_corr_mv"]
    assert result["fpn_raw_mv"] == pytest.approx(clean["fpn_raw_mv"], rel=1e-9)
    assert fpn_bench.figures(reversed_columns(values)) == pytest.approx(result, rel=1e-12)


@pytest.mark.parametrize("column", [3, COLUMNS - 4])
def test_one_outlier_on_column_in_either_half(column):
    clean = fpn_bench.figures(levels())
    values = levels()
    for name in ("col_sig", "col_ref", "gain_col_sig", "gain_col_ref"):
        values[name][column] += 0.2
    result = fpn_bench.figures(values)
    assert result["fpn_raw_mv"] == pytest.approx(1e3 * statistics.stdev(values["col_sig"]),
                                                 rel=1e-9)
    assert result["fpn_raw_mv"] > 1.5 * clean["fpn_raw_mv"]
    assert result["fpn_corr_mv"] == pytest.approx(clean["fpn_corr_mv"], rel=1e-9)
    assert fpn_bench.figures(reversed_columns(values)) == pytest.approx(result, rel=1e-12)


def test_no_mismatch_fails():
    with pytest.raises(FpnError, match="no mismatch"):
        fpn_bench.figures(levels(0.0, 0.0))


@pytest.mark.parametrize("gain", [0.45, 1.25])
def test_gain_outside_range_fails(gain):
    values = levels()
    values["gain_out_level"][7] = values["out_level"][7] - gain * (BRIGHT - SIGNAL) * -1.0
    with pytest.raises(FpnError, match="column 7 has a gain"):
        fpn_bench.figures(values)


# ----------------------------------------------------------------------------
# Print file
# ----------------------------------------------------------------------------

def test_print_file_round_trip(tmp_path):
    values = levels()
    read = fpn_bench.read_levels(write(tmp_path, values))
    for name in fpn_bench.FIGURES:
        assert read[name] == pytest.approx(values[name], rel=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FpnError, match="missing"):
        fpn_bench.read_levels(tmp_path / fpn_bench.LEVELS_FILE)


def test_missing_instance_fails(tmp_path):
    path = write(tmp_path, levels())
    kept = [line for line in path.read_text().splitlines() if not line.startswith("out_level17 ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(FpnError, match="no out_level17"):
        fpn_bench.read_levels(path)


def test_fewer_instances_fail(tmp_path):
    path = write(tmp_path, levels(count=COLUMNS - 1))
    with pytest.raises(FpnError, match=f"no col_sig{COLUMNS - 1}"):
        fpn_bench.read_levels(path)


@pytest.mark.parametrize("line", ["col_sig3 = 6.1e-01x", "col_sig3 6.1e-01", "colsig3 = 0.61",
                                  f"col_sig{COLUMNS} = 0.61", "col_sig3 = nan"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, levels())
    text = path.read_text().replace(path.read_text().splitlines()[0], line, 1)
    path.write_text(text)
    with pytest.raises(FpnError):
        fpn_bench.read_levels(path)


def test_repeated_figure_fails(tmp_path):
    path = write(tmp_path, levels())
    path.write_text(path.read_text() + "col_sig4 = 0.6\n")
    with pytest.raises(FpnError, match="repeats col_sig4"):
        fpn_bench.read_levels(path)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, levels(0.025, 0.005))
    (tmp_path / runlog.LOG).write_text("Note: Simulation executed from .control section\n")
    assert fpn_bench.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fpn_raw_mv"]) == pytest.approx(25.0, rel=1e-5)
    assert float(printed["fpn_ratio"]) == pytest.approx(
        fpn_bench.figures(levels(0.025, 0.005))["fpn_ratio"], rel=1e-5)


def test_main_fails_on_failed_operating_point(tmp_path, capsys):
    write(tmp_path, levels())
    (tmp_path / runlog.LOG).write_text("Warning: Transient op started\n")
    assert fpn_bench.main([str(tmp_path)]) == 1
    assert "operating point" in capsys.readouterr().err


def test_main_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fpn_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

class Result:
    biases = {"ibias_a": 0.8e-6, "iref_a": 0.2e-6, "vclamp_v": 0.3}


def test_deck_has_forty_columns_fed_as_the_masters_sit():
    text = fpn_bench.deck(design.load(DESIGN), Result())
    assert text.startswith("* fpn ")
    lines = text.splitlines()
    assert sum(line.startswith("Xcolumn") for line in lines) == COLUMNS
    shared = sum(line.endswith(" column_bias") for line in lines)
    sources = sum(line.startswith("Ibias") for line in lines)
    assert (shared, sources) == ((1, 1) if fpn_bench.shared_bias() else (0, COLUMNS))
    instances = [line for line in text.splitlines() if not line.startswith("*")]
    assert sum(line.endswith(" pixel_column") for line in instances) == COLUMNS
    assert "trnoise" not in text


def test_deck_measures_before_each_edge():
    plan = fpn_bench.schedule(design.load(DESIGN))
    signal, reference, output = plan.read(fpn_bench.FPN_ROW)
    assert signal < reference < output < plan.read(fpn_bench.GAIN_ROW)[0] < plan.end
    assert plan.start(fpn_bench.LEAD_ROW) == 0.0 < plan.start(fpn_bench.FPN_ROW)
