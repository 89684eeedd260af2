# ============================================================================
# dark.py  Darkest decade and the currents that flatten it
# ============================================================================

import math
from dataclasses import dataclass

MECHANISMS = ("reverse", "switch", "detector")
MECHANISM_NAMES = {
    "reverse":  "load's reverse current",
    "switch":   "MN3 channel leak",
    "detector": "detector dark current",
}

# The schematic draws no diffusion on these and the device fits are made
# without any, so the model has no junction current on LOG
UNMODELLED = ("MN1 diffusion on LOG", "MN3 diffusion on LOG", "MN2 diffusions on LOG")


class DarkError(Exception):
    pass


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

def shares(currents):
    """Each mechanism's part of the dark current, which add up to one."""
    missing = [name for name in MECHANISMS if name not in currents]
    if missing:
        raise DarkError(f"no current of the {', '.join(MECHANISM_NAMES[name] for name in missing)}")
    values = [currents[name] for name in MECHANISMS]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0.0
               for value in values):
        raise DarkError(f"dark currents that are not numbers of at least zero: {values}")
    total = sum(values)
    if not total > 0.0:
        raise DarkError("no dark current to share")
    return {name: currents[name] / total for name in MECHANISMS}


def largest(parts):
    """The mechanism of the greatest share, the first of equals."""
    chosen = MECHANISMS[0]
    for name in MECHANISMS:
        if parts[name] > parts[chosen]:
            chosen = name
    return chosen


# ----------------------------------------------------------------------------
# Decade
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DarkDecade:
    corner:        str
    step_mv:       float                 # OUT, 10 pA to 100 pA
    unlit_step_mv: float                 # OUT, zero photocurrent to 10 pA
    log_level_v:   float                 # LOG at 10 pA
    unlit_level_v: float                 # LOG at zero photocurrent
    light_a:       float                 # photocurrent with the detector's gain, at 10 pA
    currents_a:    dict                  # mechanism -> A at 10 pA

    @property
    def dark_a(self):
        return sum(self.currents_a[name] for name in MECHANISMS)

    @property
    def shares(self):
        return shares(self.currents_a)

    @property
    def largest(self):
        return largest(self.shares)


def darkest_decade(result, corner):
    """The darkest decade of a sizing result at one of its corners, locked or crossing."""
    figures = result.figures.get(corner, result.crossings.get(corner))
    if figures is None:
        raise DarkError(f"the sizing has no corner {corner!r}")
    terms = figures.get("dark_decade")
    if not isinstance(terms, dict):
        raise DarkError(f"the sizing has no darkest decade at {corner}")
    try:
        decade = DarkDecade(corner=corner, **terms)
    except TypeError as error:
        raise DarkError(f"the darkest decade at {corner} cannot be read: {error}") from None
    shares(decade.currents_a)
    return decade


def decades(result):
    """The darkest decade at every corner, the locked ones first."""
    return [darkest_decade(result, corner) for corner in list(result.figures) + list(result.crossings)]
