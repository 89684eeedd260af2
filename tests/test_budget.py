# ============================================================================
# test_budget.py  Budget sense, margin and worst pick
# ============================================================================

import pytest

from dawnlog.budget import Budget, worst


def entry(value, limit=1.0, sense="max", corner="tt"):
    return Budget("test", corner, value, limit, sense, "V", "test figure")


@pytest.mark.parametrize("value, met", [(0.999, True), (1.0, True), (1.001, False)])
def test_max_budget_edges(value, met):
    assert entry(value).met is met


@pytest.mark.parametrize("value, met", [(1.001, True), (1.0, True), (0.999, False)])
def test_min_budget_edges(value, met):
    assert entry(value, sense="min").met is met


def test_unknown_sense_fails():
    with pytest.raises(ValueError):
        entry(0.5, sense="about")


@pytest.mark.parametrize("sense, low, high, expected", [
    ("max", 0.2, 0.9, 0.9),
    ("min", 0.2, 0.9, 0.2),
])
def test_worst_in_both_orders(sense, low, high, expected):
    first = [entry(low, sense=sense, corner="a"), entry(high, sense=sense, corner="b")]
    assert worst(first).value == expected
    assert worst(list(reversed(first))).value == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_describe_names_verdict():
    assert "broken" in entry(2.0).describe()
    assert "met" in entry(0.5).describe()
