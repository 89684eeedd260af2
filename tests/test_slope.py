# ============================================================================
# test_slope.py  Log slope error of the slope bench's post script
# ============================================================================

import pytest

from dawnlog import runlog, slope
from dawnlog.slope import SlopeError

PREDICTED = [60.0, 70.0, 75.0, 80.0]


def write_prediction(folder, slopes=PREDICTED, corner="tt"):
    path = folder / "slope.toml"
    path.write_text(slope.prediction_text({corner: {"slope_decades_mv": slopes}}))
    return path


LEVELS = slope.levels_file("ascending")


def write_levels(folder, slopes, start=1.2, order="ascending"):
    """OUT falling by each decade's slope, in the deck's print format."""
    levels = [start]
    for step in slopes:
        levels.append(levels[-1] - step * 1e-3)
    lines = [f"out_level{row} = {value:.9e}" for row, value in enumerate(levels)]
    (folder / slope.levels_file(order)).write_text("\n".join(lines) + "\n")
    (folder / runlog.LOG).write_text("Note: Dynamic gmin stepping completed\n")


def run(tmp_path, monkeypatch, capsys, simulated, predicted=PREDICTED, corner="tt",
        descending=None):
    prediction = write_prediction(tmp_path, predicted)
    write_levels(tmp_path, simulated)
    write_levels(tmp_path, descending or simulated, order="descending")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    status = slope.main([str(prediction), str(tmp_path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if "=" in line and not line.startswith("*"):
            name, _, value = line.partition("=")
            figures[name.strip()] = float(value)
    return status, figures, captured


# ----------------------------------------------------------------------------
# The 15 % row and the worst decade
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [14.99, 15.01])
def test_error_either_side_of_limit(tmp_path, monkeypatch, capsys, error):
    simulated = [60.0, 70.0 * (1 + error / 100), 75.0, 80.0]
    status, figures, _ = run(tmp_path, monkeypatch, capsys, simulated)
    assert status == 0
    assert figures["slope_error_pct"] == pytest.approx(error, abs=1e-3)
    assert (figures["slope_error_pct"] <= 15) is (error < 15)


@pytest.mark.parametrize("order", ["first_worse", "last_worse"])
def test_worst_decade_in_either_order(tmp_path, monkeypatch, capsys, order):
    low, high = 1.03, 0.91
    factors = [high, 1.0, 1.0, low] if order == "first_worse" else [low, 1.0, 1.0, high]
    simulated = [pred * factor for pred, factor in zip(PREDICTED, factors)]
    status, figures, captured = run(tmp_path, monkeypatch, capsys, simulated)
    assert status == 0
    assert figures["slope_error_pct"] == pytest.approx(9.0, abs=1e-3)
    worst = "decade 1" if order == "first_worse" else "decade 4"
    assert f"worst: {worst}" in captured.out


def test_decade_slopes_printed_as_magnitudes(tmp_path, monkeypatch, capsys):
    simulated = [61.0, 71.0, 76.0, 81.0]
    _, figures, _ = run(tmp_path, monkeypatch, capsys, simulated)
    for index, value in enumerate(simulated):
        assert figures[f"slope_decade{index + 1}_mv"] == pytest.approx(value, abs=1e-4)


def test_steeper_and_flatter_decades_count_alike():
    assert slope.errors([50.0, 50.0], [55.0, 45.0]) == pytest.approx([10.0, 10.0])


def test_rising_levels_give_positive_slopes():
    assert slope.decade_slopes([0.1, 0.2, 0.25]) == pytest.approx([100.0, 50.0])


def test_worst_picks_first_of_equals():
    assert slope.worst([2.0, 5.0, 5.0, 1.0]) == 1


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_prediction_round_trip(tmp_path):
    path = write_prediction(tmp_path)
    assert slope.read_prediction(path, "tt") == pytest.approx(PREDICTED)


def test_missing_prediction_file_fails(tmp_path):
    with pytest.raises(SlopeError, match="missing"):
        slope.read_prediction(tmp_path / "slope.toml", "tt")


def test_garbled_prediction_file_fails(tmp_path):
    path = tmp_path / "slope.toml"
    path.write_text("[tt\ndecade_slopes_mv = [1, 2\n")
    with pytest.raises(SlopeError, match="cannot be read"):
        slope.read_prediction(path, "tt")


def test_prediction_without_corner_fails(tmp_path):
    path = write_prediction(tmp_path, corner="ss_cold")
    with pytest.raises(SlopeError, match="no corner 'tt'"):
        slope.read_prediction(path, "tt")


@pytest.mark.parametrize("slopes", [[60.0, 70.0, 75.0], [60.0, 70.0, 75.0, 80.0, 85.0]])
def test_prediction_with_a_decade_missing_or_extra_fails(tmp_path, slopes):
    path = write_prediction(tmp_path, slopes)
    with pytest.raises(SlopeError, match="needs 4 decade slopes"):
        slope.read_prediction(path, "tt")


@pytest.mark.parametrize("text", ['decade_slopes_mv = [60.0, "x", 75.0, 80.0]',
                                  "decade_slopes_mv = [60.0, 0.0, 75.0, 80.0]",
                                  "decade_slopes_mv = [60.0, nan, 75.0, 80.0]"])
def test_prediction_with_a_bad_slope_fails(tmp_path, text):
    path = tmp_path / "slope.toml"
    path.write_text(f"[tt]\n{text}\n")
    with pytest.raises(SlopeError, match="not a positive number"):
        slope.read_prediction(path, "tt")


def test_missing_levels_file_fails(tmp_path, monkeypatch, capsys):
    prediction = write_prediction(tmp_path)
    (tmp_path / runlog.LOG).write_text("Note: Dynamic gmin stepping completed\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert slope.main([str(prediction), str(tmp_path)]) == 1
    assert "slope_levels_ascending.txt is missing" in capsys.readouterr().err


def test_levels_with_a_row_missing_fail(tmp_path):
    write_levels(tmp_path, PREDICTED)
    path = tmp_path / LEVELS
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SlopeError, match="no level for row 4"):
        slope.read_levels(path)


@pytest.mark.parametrize("line", ["out_level2 = high", "swing_mv = 3.0", "out_level2 1.0"])
def test_garbled_levels_fail(tmp_path, line):
    write_levels(tmp_path, PREDICTED)
    path = tmp_path / LEVELS
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SlopeError, match="cannot be read"):
        slope.read_levels(path)


def test_unset_corner_fails(tmp_path, monkeypatch, capsys):
    prediction = write_prediction(tmp_path)
    write_levels(tmp_path, PREDICTED)
    write_levels(tmp_path, PREDICTED, order="descending")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert slope.main([str(prediction), str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Both orders of photocurrent and the run's log
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worse", slope.ORDERS)
def test_worse_order_counts(tmp_path, monkeypatch, capsys, worse):
    good = [60.0, 70.0, 75.0, 80.0 * 1.02]
    bad = [60.0, 70.0 * 1.12, 75.0, 80.0]
    ascending, descending = (bad, good) if worse == "ascending" else (good, bad)
    status, figures, captured = run(tmp_path, monkeypatch, capsys, ascending,
                                    descending=descending)
    assert status == 0
    assert figures["slope_error_pct"] == pytest.approx(12.0, abs=1e-3)
    assert figures["slope_decade2_mv"] == pytest.approx(78.4, abs=1e-3)
    assert f"{worse} order" in captured.out


@pytest.mark.parametrize("order", slope.ORDERS)
def test_missing_order_fails(tmp_path, monkeypatch, capsys, order):
    prediction = write_prediction(tmp_path)
    for each in slope.ORDERS:
        write_levels(tmp_path, PREDICTED, order=each)
    (tmp_path / slope.levels_file(order)).unlink()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert slope.main([str(prediction), str(tmp_path)]) == 1
    assert f"slope_levels_{order}.txt is missing" in capsys.readouterr().err


def test_fallen_back_operating_point_fails(tmp_path, monkeypatch, capsys):
    prediction = write_prediction(tmp_path)
    for each in slope.ORDERS:
        write_levels(tmp_path, PREDICTED, order=each)
    (tmp_path / runlog.LOG).write_text("Note: Transient op started\n"
                                       "Note: Transient op finished successfully\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert slope.main([str(prediction), str(tmp_path)]) == 1
    assert "replaced by a transient one" in capsys.readouterr().err
