# ============================================================================
# test_fingers.py  Multi-finger fits of the sized devices
# ============================================================================

import tomllib
from types import SimpleNamespace

import pytest

from dawnlog import characterise, fingers, models
from dawnlog.kit import Corner, KitError

from conftest import CASES, budget

TT      = Corner("tt", "tt", 1.8, 27)
SS_COLD = Corner("ss_cold", "ss", 1.62, -40)
SOURCES = ["table_tt_only.toml"]


def mirror(nf, width=2.0):
    return {"w": width, "l": 2.0, "nf": nf}


# ----------------------------------------------------------------------------
# Devices placed
# ----------------------------------------------------------------------------

def test_placed_keeps_each_multi_finger_size_once():
    sizes = {"MBIAS": mirror(1), "MLOAD": mirror(10), "MSRC": mirror(5), "MP1": mirror(10),
             "MN2": {"w": 4.71, "l": 1.0, "nf": 8}, "CH": {"w": 6.9, "l": 6.9, "nf": 2}}
    assert fingers.placed(sizes) == [("pfet_01v8", 2.0, 2.0, 10), ("pfet_01v8", 2.0, 2.0, 5),
                                     ("nfet_01v8", 4.71, 1.0, 8)]


def test_placed_without_multi_finger_devices_is_empty():
    assert fingers.placed({"MBIAS": mirror(1), "MLOAD": mirror(1)}) == []


# ----------------------------------------------------------------------------
# Rounds of fits and sizing
# ----------------------------------------------------------------------------

@pytest.fixture
def table_copy(tmp_path):
    path = tmp_path / "devices.toml"
    path.write_text((CASES / "table_tt_only.toml").read_text())
    return path


def finger_rows(devices, corners):
    """Fits as characterise_fingers returns them, copied from the table's first row."""
    row = tomllib.loads((CASES / "table_tt_only.toml").read_text())["fit"][0]
    return [dict(row, kind=kind, width=width, length=length, fingers=count,
                 process=corner.process, temp=corner.temp, refused="")
            for kind, width, length, count in devices for corner in corners]


def run_refit(monkeypatch, table, placements, screened=(TT,)):
    """refit with a sizer that places each entry of placements in turn, the last for good."""
    calls = {"sizings": 0, "fitted": []}

    class Sizer:
        def __init__(self, design, corners, device_table):
            self.table = device_table

        def run(self, crossings):
            index = min(calls["sizings"], len(placements) - 1)
            calls["sizings"] += 1
            return SimpleNamespace(sizes=placements[index])

    def fit(devices, corners, folder, workers, screened):
        calls["fitted"].append(list(devices))
        return finger_rows(devices, corners)

    monkeypatch.setattr(fingers.pixel, "PixelSizer", Sizer)
    monkeypatch.setattr(fingers.characterise, "characterise_fingers", fit)
    devices = fingers.refit(None, [TT], [], list(screened), table, SOURCES,
                            table.parent / "run")
    return devices, calls


def test_refit_closes_when_the_sizing_keeps_its_sizes(monkeypatch, table_copy):
    devices, calls = run_refit(monkeypatch, table_copy, [{"MLOAD": mirror(10)}])
    assert devices == [("pfet_01v8", 2.0, 2.0, 10)]
    assert calls == {"sizings": 2, "fitted": [[("pfet_01v8", 2.0, 2.0, 10)]]}
    table = models.load(table_copy)
    assert list(table.finger_fits) == [("pfet_01v8", 2.0, 2.0, 10, "tt", 27.0)]


def test_refit_fits_a_size_the_new_fits_move_to(monkeypatch, table_copy):
    devices, calls = run_refit(monkeypatch, table_copy,
                               [{"MLOAD": mirror(10)}, {"MLOAD": mirror(11)}])
    assert devices == [("pfet_01v8", 2.0, 2.0, 10), ("pfet_01v8", 2.0, 2.0, 11)]
    assert calls["sizings"] == 3
    assert len(models.load(table_copy).finger_fits) == 2


def test_refit_that_never_closes_fails(monkeypatch, table_copy):
    before = table_copy.read_text()
    placements = [{"MLOAD": mirror(count)} for count in range(10, 10 + fingers.ROUNDS + 2)]
    with pytest.raises(KitError, match=f"after {fingers.ROUNDS} rounds.*nf 13"):
        run_refit(monkeypatch, table_copy, placements)
    assert table_copy.read_text() == before


def test_refit_without_multi_finger_devices_drops_old_fits(monkeypatch, table_copy):
    original = tomllib.loads(table_copy.read_text())["fit"]
    run_refit(monkeypatch, table_copy, [{"MLOAD": mirror(10)}])
    devices, calls = run_refit(monkeypatch, table_copy, [{"MLOAD": mirror(1)}])
    assert devices == [] and calls["fitted"] == []
    assert tomllib.loads(table_copy.read_text())["fit"] == original


def test_refit_at_other_corners_than_the_table_fails(monkeypatch, table_copy):
    with pytest.raises(KitError, match="pass the limits it was made with"):
        run_refit(monkeypatch, table_copy, [{"MLOAD": mirror(10)}], screened=(TT, SS_COLD))


# ----------------------------------------------------------------------------
# Sizing on a table without the fit
# ----------------------------------------------------------------------------

def test_block_devices_are_fitted_at_their_finger_count(sized):
    result = sized()
    for corner in result.figures:
        assert budget(result, "finger_fit", corner).value == 0


def test_unfitted_finger_count_breaks_a_budget_naming_the_device(sized):
    result = sized("[device.MLOAD]\nw = 2.0\nl = 2.0\nnf = 11\n")
    entry = budget(result, "finger_fit", "sf")
    assert not entry.met and entry.value == 1
    assert "MLOAD 2/2 um nf 11" in entry.text
    assert any("finger_fit broken at sf" in warning and "MLOAD" in warning
               for warning in result.warnings)
