# ============================================================================
# budget.py  Budgets with a limit, a sense and a worst pick
# ============================================================================

from dataclasses import dataclass

SCALES = {"V": (1e3, "mV"), "A": (1e12, "pA"), "s": (1e6, "us"), "": (1.0, "")}


@dataclass(frozen=True)
class Budget:
    name:   str
    corner: str
    value:  float
    limit:  float
    sense:  str          # "max" or "min"
    unit:   str
    text:   str

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise ValueError(f"budget {self.name} has sense {self.sense!r}, not max or min")

    @property
    def margin(self):
        """Positive when met, in the budget's unit."""
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0

    def show(self, value):
        scale, unit = SCALES.get(self.unit, (1.0, self.unit))
        if self.unit == "A" and abs(value) >= 1e-9:
            scale, unit = 1e6, "uA"
        return f"{value * scale:.4g} {unit}".rstrip()

    def describe(self):
        relation = "at most" if self.sense == "max" else "at least"
        verdict = "met" if self.met else "broken"
        return (f"{self.name} {verdict} at {self.corner}: {self.text} is {self.show(self.value)}, "
                f"{relation} {self.show(self.limit)}")


def worst(budgets):
    """The entry with the least margin; ties keep the first."""
    budgets = list(budgets)
    if not budgets:
        raise ValueError("no budget to pick the worst of")
    chosen = budgets[0]
    for budget in budgets[1:]:
        if budget.margin < chosen.margin:
            chosen = budget
    return chosen
