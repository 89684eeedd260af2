# ============================================================================
# test_kick.py  Kick model with a row held through the frame, and its budget
# ============================================================================

import copy

import pytest

from dawnlog import design, kick, pixel, readout

from conftest import budget, write_design

LOW = 10e-12


@pytest.fixture(scope="module")
def sizer(tmp_path_factory, table, corners):
    folder = tmp_path_factory.mktemp("kick")
    built = pixel.PixelSizer(design.load(write_design(folder)), corners, table)
    built.run()
    return built


def evaluated(sizer, monkeypatch, errors):
    """Recovery budgets and figures with the model's error replaced by errors(order, current)."""
    monkeypatch.setattr(sizer.kick, "error",
                        lambda corner, current, order, sizes=None, parts=None: errors(order, current))
    monkeypatch.setattr(sizer.block, "budgets", [])
    monkeypatch.setattr(sizer.block, "figures", copy.deepcopy(sizer.block.figures))
    sizer.kick.evaluate()
    return sizer.block


# ----------------------------------------------------------------------------
# Budget at 0.7 mV
# ----------------------------------------------------------------------------

def test_budget_target_is_the_design_file_one(sizer):
    assert sizer.block.targets["second_read_error_max"] == pytest.approx(0.7e-3)


@pytest.mark.parametrize("value, met", [(0.6999e-3, True), (0.7001e-3, False),
                                        (-0.6999e-3, True), (-0.7001e-3, False)])
def test_recovery_budget_just_past_the_limit(sizer, monkeypatch, value, met):
    block = evaluated(sizer, monkeypatch, lambda order, current: value if current == LOW else 0.0)
    entries = [entry for entry in block.budgets if entry.name == "recovery"]
    assert len(entries) == len(block.corners)
    assert all(entry.met is met for entry in entries)
    assert entries[0].value == pytest.approx(abs(value))


@pytest.mark.parametrize("scale, met", [(1.001, True), (0.999, False)])
def test_recovery_edge_against_a_target_override(sized, scale, met):
    worst = max((entry for entry in sized().budgets if entry.name == "recovery"),
                key=lambda entry: entry.value)
    result = sized(overrides={"second_read_error_max": worst.value * scale})
    assert budget(result, "recovery", worst.corner).met is met


def test_uncompensated_pixel_breaks_the_budget(sized):
    result = sized("\n[device.MN5]\nw = 0.42\nl = 0.15\n")
    assert any(warning.startswith("recovery broken") for warning in result.warnings)


def test_design_meets_the_budget_in_both_orders(sizer):
    for name in sizer.block.corners:
        figures = sizer.block.figures[name]
        for order in readout.ORDERS:
            assert max(abs(value) for value in figures[f"second_read_{order}_v"]) <= 0.7e-3


# ----------------------------------------------------------------------------
# Both read orders, the worse counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ascending, descending, expected", [
    (0.3e-3, -0.5e-3, -0.5e-3),
    (-0.5e-3, 0.3e-3, -0.5e-3),
    (0.6e-3, 0.2e-3, 0.6e-3),
    (0.2e-3, 0.6e-3, 0.6e-3),
])
def test_worse_order_counts(sizer, monkeypatch, ascending, descending, expected):
    values = {"ascending": ascending, "descending": descending}
    block = evaluated(sizer, monkeypatch, lambda order, current: values[order])
    figures = block.figures["tt"]
    assert figures["second_read_errors_v"] == [expected] * 5
    assert figures["second_read_ascending_v"] == [ascending] * 5
    assert figures["second_read_descending_v"] == [descending] * 5
    assert budget(block, "recovery", "tt").value == pytest.approx(abs(expected))


def test_orders_read_the_dark_pixel_in_other_slots(sizer):
    model = sizer.kick
    assert model.slot(LOW, "ascending") == 0
    assert model.slot(LOW, "descending") == 4
    assert model.since_lead_in(LOW, "descending") == pytest.approx(
        5 * model.since_lead_in(LOW, "ascending"))
    # The held row's REF carries one segment, so COL comes lower to the first slot
    for name in sizer.block.corners:
        first = model.previous_column(name, LOW, "ascending")
        later = model.previous_column(name, LOW, "descending")
        assert first < later


def test_orders_give_unequal_errors(sizer):
    figures = [sizer.block.figures[name] for name in sizer.block.corners]
    assert any(one["second_read_ascending_v"] != one["second_read_descending_v"]
               for one in figures)


def test_unknown_order_fails(sizer):
    with pytest.raises(ValueError, match="unknown photocurrent order"):
        sizer.kick.slot(LOW, "random")


# ----------------------------------------------------------------------------
# No credit for COL at VDD
# ----------------------------------------------------------------------------

def test_model_never_takes_col_at_vdd(sizer, monkeypatch):
    seen = []
    leak = kick.Kick.leak_into_source

    def recorded(self, corner, sources, column):
        seen.append(self.block.corners[corner].vdd - column)
        return leak(self, corner, sources, column)

    monkeypatch.setattr(kick.Kick, "leak_into_source", recorded)
    monkeypatch.setattr(sizer.kick, "memory", {})
    monkeypatch.setattr(sizer.block, "budgets", [])
    monkeypatch.setattr(sizer.block, "figures", copy.deepcopy(sizer.block.figures))
    sizer.kick.evaluate()
    assert seen
    assert min(seen) > 0.3


def test_idle_source_is_taken_at_the_held_row(sizer):
    model = sizer.kick
    for name in sizer.block.corners:
        log = sizer.front.log_level(name, LOW)
        held = model.idle_source(name, log, model.held_column(name), model.idle_time())
        assert sizer.block.figures[name]["idle_source_v"] == pytest.approx(held)
        assert model.held_column(name) == pytest.approx(
            sizer.follower.column(name, sizer.front.log_level(name, readout.HOLD_CURRENT)))


def test_select_gate_leak_at_vdd_would_lift_the_idle_source(sizer):
    """The credit the model no longer takes: COL at VDD leaks SF up at tt."""
    model = sizer.kick
    log = sizer.front.log_level("tt", LOW)
    held = model.idle_source("tt", log, model.held_column("tt"), model.idle_time())
    at_supply = model.idle_source("tt", log, sizer.block.corners["tt"].vdd, model.idle_time())
    assert at_supply > held + 0.05


def test_idle_source_falls_with_time_and_stops_at_its_floor(sizer):
    model = sizer.kick
    log = sizer.front.log_level("ss_cold", LOW)
    column = model.held_column("ss_cold")
    early = model.idle_source("ss_cold", log, column, 1e-5)
    late = model.idle_source("ss_cold", log, column, 1e-2)
    assert early > late >= max(kick.LEAST_SOURCE, log + kick.GATE_RANGE_LOW)


# ----------------------------------------------------------------------------
# Compensation in both senses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step, sign", [(0.3, 1.0), (-0.3, -1.0)])
def test_compensation_either_way(sizer, step, sign):
    sizes = dict(sizer.block.sizes)
    sizes["MN5"], sizes["MN6"] = kick.compensation_sizes(step)
    assert min(sizes["MN5"]["w"], sizes["MN6"]["w"]) == kick.LEAST_WIDTH
    charge = sizer.kick.compensation_charge("tt", sizes)
    assert charge * sign > 0.0
    assert abs(charge) == pytest.approx(2 * 0.25e-15 * 0.3 * 1.8, rel=1e-6)


def test_text_target_fails(tmp_path):
    path = write_design(tmp_path)
    path.write_text(path.read_text().replace("second_read_error_max = 0.7e-3",
                                             'second_read_error_max = "0.7 mV"'))
    with pytest.raises(design.DesignError, match="second_read_error_max must be a number"):
        design.load(path)
