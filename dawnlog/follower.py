# ============================================================================
# follower.py  Source follower and row-select transmission gate
# ============================================================================

import numpy as np

from . import ekv
from .block import SizingError, grid_root
from .front import REFERENCE_DRAIN
from .models import ModelError

FOLLOWER_START = 0.9            # V across the follower, first guess
SELECT_START   = (0.84, 0.42)   # um, MP4 and MN4 widths of the first trial
SELECT_GROWTH  = 1.15
SELECT_WIDEST  = 5.0            # um, one finger
LEVEL_STEP     = 1e-3           # V on LOG for the small-signal transfer


class Follower:
    """LOG to COL through MP3 and the select gate, with the column load's current."""

    def __init__(self, block, front):
        self.block = block
        self.front = front
        self.beyond_body = set()
        self.memory = {}

    @property
    def current(self):
        return self.block.choices["column_current"]

    # Sizing -------------------------------------------------------------------

    def size_follower(self):
        choices = self.block.choices
        self.block.place("MP3", {"w": choices["follower_width"], "l": choices["follower_length"],
                                 "nf": 1})

    def select_sizes(self, p_width, n_width):
        choices = self.block.choices
        return ({"w": p_width, "l": choices["select_length"], "nf": 1},
                {"w": n_width, "l": choices["select_n_length"], "nf": 1})

    def size_select(self):
        """MP4 and MN4 grown together until the drop meets its budget everywhere."""
        block = self.block
        if block.fixed("MP4") or block.fixed("MN4"):
            p_size, n_size = self.select_sizes(*SELECT_START)
            block.place("MP4", p_size)
            block.place("MN4", n_size)
            return
        p_width, n_width = SELECT_START
        limit = block.targets["select_drop_max"]
        while True:
            p_size, n_size = self.select_sizes(p_width, n_width)
            worst = max(self.worst_drop(name, p_size, n_size) for name in block.corners)
            if worst <= limit or p_width * SELECT_GROWTH > SELECT_WIDEST:
                break
            p_width = round(p_width * SELECT_GROWTH, 2)
            n_width = round(n_width * SELECT_GROWTH, 2)
        block.place("MP4", p_size)
        block.place("MN4", n_size)

    # Operating points -----------------------------------------------------------

    def vsg(self, corner, log, current=None):
        """Source-gate voltage of MP3 in its own well, drain at VSS."""
        current = self.current if current is None else current
        block = self.block
        vsg = block.gate_voltage("MP3", corner, current, FOLLOWER_START)
        return block.gate_voltage("MP3", corner, current, log + vsg)

    def source(self, corner, log):
        key = (corner, log, tuple(sorted(self.block.sizes["MP3"].items())))
        if key not in self.memory:
            self.memory[key] = log + self.vsg(corner, log)
        return self.memory[key]

    def select_current(self, corner, source, drops, p_size=None, n_size=None, shifts=None):
        """Current through MP4 and MN4 in parallel from COL down to SF, for an array of drops.

        MP4's body sits on VDD; where the column falls so low that its body bias
        leaves the fitted range, MP4 is counted as off, which overstates the drop.
        Shifts raise the threshold of side "p" or "n" by that many volts."""
        block = self.block
        supply = block.corners[corner].vdd
        shifts = shifts or {}
        drops = np.asarray(drops, dtype=float)
        columns = source + drops
        total = np.asarray(block.current("MN4", corner, supply - source - shifts.get("n", 0.0),
                                         drops, source, n_size),
                           dtype=float) * np.ones_like(drops)
        inside = supply - columns <= block.table.model.body_max
        if not np.all(inside):
            self.beyond_body.add(corner)
        if np.any(inside):
            try:
                total[inside] += block.model("MP4", corner, p_size).current(
                    columns[inside] - shifts.get("p", 0.0), drops[inside], supply - columns[inside])
            except ModelError as error:
                raise SizingError(f"MP4: {error}") from None
        return total

    def drop(self, corner, source, p_size=None, n_size=None, shifts=None):
        """COL minus SF at the column current, or None if the gate cannot carry it."""
        supply = self.block.corners[corner].vdd
        function = lambda drops: self.select_current(corner, source, drops, p_size, n_size, shifts)
        return grid_root(function, 0.0, supply - source, self.current)

    def worst_drop(self, corner, p_size=None, n_size=None):
        levels = self.levels(corner)
        drops = [self.drop(corner, self.source(corner, log), p_size, n_size) for log in levels]
        return max(float("inf") if drop is None else drop for drop in drops)

    def levels(self, corner):
        """LOG at each decade of photocurrent and at the reference level."""
        block = self.block
        low = block.targets["photocurrent_min"]
        return ([self.front.log_level(corner, low * 10 ** step) for step in range(5)]
                + [self.front.log_reference(corner)])

    def column(self, corner, log):
        source = self.source(corner, log)
        drop = self.drop(corner, source)
        if drop is None:
            raise SizingError(f"the select gate cannot carry the column current at {corner}")
        return source + drop

    def transfer(self, corner, log):
        """d COL / d LOG through the follower and the select gate."""
        step = LEVEL_STEP
        return (self.column(corner, log + step) - self.column(corner, log - step)) / (2 * step)

    # Budgets --------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        for name, corner in block.corners.items():
            figures = block.figures[name]
            levels = self.levels(name)
            sources = [self.source(name, log) for log in levels]
            drops = [self.drop(name, source) for source in sources]
            drops = [float("inf") if drop is None else drop for drop in drops]
            figures["source_levels_v"] = sources[:-1]
            figures["column_levels_v"] = [s + d for s, d in zip(sources[:-1], drops[:-1])]
            figures["column_reference_v"] = sources[-1] + drops[-1]
            figures["select_drops_mv"] = [1e3 * drop for drop in drops]
            block.add("select_drop", name, max(drops), block.targets["select_drop_max"], "max", "V",
                      "select gate drop, 10 pA to 100 nA and the reference level")

            load_level = block.inversion_level("MLOAD", name, self.current, REFERENCE_DRAIN)
            saturation = ekv.saturation_voltage(load_level, corner.ut)
            figures["headroom_v"] = corner.vdd - figures["column_reference_v"] - saturation
            block.add("headroom", name, figures["headroom_v"], block.targets["headroom_min"],
                      "min", "V", "column headroom in the reference phase")
        for name in sorted(self.beyond_body):
            block.notes.append(f"MP4 counted as off where its body bias leaves the fitted "
                               f"range at {name}")
