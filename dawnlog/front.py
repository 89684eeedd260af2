# ============================================================================
# front.py  Photodetector, load, reference segments and switches
# ============================================================================

import math

from . import ekv
from .block import (FINGER_MAX, JUNCTION_CAP, OVERLAP_CAP, OXIDE_CAP, SizingError,
                    fingers, gate_area, grid_root, total_width)
from .models import ModelError
from . import topology

SWITCH_LENGTHS   = (1.0, 2.0, 4.0, 8.0, 16.0)  # um, reference switch lengths tried
SWITCH_WIDTH     = 0.42                        # um
LOAD_PASSES      = 12
LOAD_GROWTH      = 1.002                       # over the width the last pass asked for
REFERENCE_PASSES = 6
REFERENCE_LEVEL  = 4.0                         # IC of a reference segment at tt
REFERENCE_DRAIN  = 1.0                         # V across a reference segment or mirror
SEGMENTS         = topology.PIXELS_PER_COLUMN
LOG_STEP         = 1.05                        # current ratio for the local log slope


def detector_geometry(design):
    fixed = design.fixed.get("PD", {})
    side = math.sqrt(design.targets["detector_area"])
    width = fixed.get("w", round(side, 2)) * fixed.get("nf", 1)
    return width, fixed.get("l", round(side, 2))


class Front:
    """The LOG node: what sets its level, its capacitance and its leakage."""

    def __init__(self, block):
        self.block = block
        self.memory = {}

    def remembered(self, key, function):
        """Solved levels at the present load size, each worked out once."""
        key = key + (tuple(sorted(self.block.sizes["MN2"].items())),)
        if key not in self.memory:
            self.memory[key] = function()
        return self.memory[key]

    # Sizing -------------------------------------------------------------------

    def size_detector(self):
        block = self.block
        width, length = detector_geometry(block.design)
        block.place("PD", {"w": width, "l": length, "nf": 1})
        self.load_detectors()
        peak = block.targets["photocurrent_max"]
        self.largest_load = max(detector.load(peak) for detector in self.detectors.values())

    def load_detectors(self):
        """The table's detector at every corner, of the design's geometry."""
        block = self.block
        width, length = detector_geometry(block.design)
        self.detectors = {}
        for name in block.corners:
            try:
                detector = block.table.detector(name)
            except ModelError as error:
                raise SizingError(str(error)) from None
            if abs(detector.width - width) > 1e-6 or abs(detector.length - length) > 1e-6:
                raise SizingError(f"the device table holds a {detector.width:g}/{detector.length:g} um "
                                  f"photodetector, the design a {width:g}/{length:g} um one; "
                                  f"run `dawnlog characterise`")
            self.detectors[name] = detector

    def hold(self, other):
        """Detectors at this block's corners, with the currents that another sizing chose."""
        self.load_detectors()
        self.largest_load = other.largest_load
        self.reference_total = other.reference_total
        self.reference_segment = other.reference_segment

    def size_load(self):
        """Widest corner need for IC at the limit; narrow-width effects take a few passes."""
        block = self.block
        length = block.choices["load_length"]
        limit = block.targets["load_ic_max"]
        size = dict(fingers(FINGER_MAX), l=length)
        for _ in range(LOAD_PASSES):
            worst = max(self.load_ic(name, size) for name in block.corners)
            if worst <= limit and total_width(size) > FINGER_MAX:
                break
            size = dict(fingers(total_width(size) * worst / limit * LOAD_GROWTH), l=length)
        block.place("MN2", size)

    def load_ic(self, corner, size=None):
        return self.block.inversion_level("MN2", corner, self.largest_load, size=size)

    def size_reference(self):
        block = self.block
        self.reference_total = block.targets["reference_ratio"] * self.largest_load
        segment = self.reference_total / SEGMENTS
        length = block.choices["reference_length"]
        size = dict(fingers(1.0), l=length)
        for _ in range(REFERENCE_PASSES):
            level = block.inversion_level("MP1", "tt", segment, REFERENCE_DRAIN, size=size)
            size = dict(fingers(max(0.42, total_width(size) * level / REFERENCE_LEVEL)), l=length)
        block.place("MP1", size)
        self.reference_segment = segment

    def size_switches(self):
        """MN1 at the chosen length; MN3 the shortest whose channel leak fits the budget."""
        block = self.block
        signal = {"w": SWITCH_WIDTH, "l": block.choices["switch_length"], "nf": 1}
        if not block.fixed("MN1") and block.refused("MN1", signal):
            raise SizingError(f"the model bin screen refuses MN1 at {SWITCH_WIDTH:g}/"
                              f"{signal['l']:g} um")
        block.place("MN1", signal)
        if block.fixed("MN3"):
            block.place("MN3", {})
            return
        trials = [{"w": SWITCH_WIDTH, "l": length, "nf": 1} for length in SWITCH_LENGTHS]
        trials = [size for size in trials if not block.refused("MN3", size)]
        if not trials:
            raise SizingError("the model bin screen refuses every length tried for MN3")
        # Source at VSS, the least LOG can reach, so that the choice does not
        # follow the load's dark level
        leaks = [self.channel_leak("ff_hot", size, level=0.0) for size in trials]
        within = [size for size, leak in zip(trials, leaks)
                  if leak <= block.targets["leakage_max"]]
        least = trials[leaks.index(min(leaks))]
        block.place("MN3", within[0] if within else least)

    def run(self):
        self.size_detector()
        self.size_load()
        self.size_reference()
        self.size_switches()

    # Operating points -----------------------------------------------------------

    def load_current(self, corner, photocurrent):
        return self.detectors[corner].load(photocurrent)

    def log_level(self, corner, photocurrent):
        current = self.load_current(corner, photocurrent)
        return self.remembered(("level", corner, current),
                               lambda: self.block.gate_voltage("MN2", corner, current))

    def log_reference(self, corner):
        return self.remembered(("level", corner, self.reference_total),
                               lambda: self.block.gate_voltage("MN2", corner, self.reference_total))

    def load_slope(self, corner, photocurrent):
        return self.block.diode_slope("MN2", corner, self.load_current(corner, photocurrent))

    def log_step(self, corner, photocurrent):
        """dLOG / d ln I of the load at a photocurrent, its small-signal 1 / gm times I."""
        current = self.load_current(corner, photocurrent)
        gate = lambda scale: self.block.gate_voltage("MN2", corner, current * scale)
        return self.remembered(("step", corner, current), lambda: (
            (gate(LOG_STEP) - gate(1.0 / LOG_STEP)) / (2.0 * math.log(LOG_STEP))))

    def log_capacitance(self, corner, photocurrent):
        """Capacitance of LOG in the signal phase, the pixel unselected.

        The load's gate to channel and body is Cox (1 - 1/n) in weak inversion;
        its gate-drain overlap is shorted, so only the source side counts."""
        block = self.block
        load = block.sizes["MN2"]
        slope = self.load_slope(corner, photocurrent)
        capacitance = OXIDE_CAP["n"] * gate_area(load) * (1.0 - 1.0 / slope)
        capacitance += OVERLAP_CAP["n"] * total_width(load)
        capacitance += JUNCTION_CAP * total_width(load) / 2.0
        for device in ("MN1", "MN3"):
            capacitance += JUNCTION_CAP * total_width(block.sizes[device]) / 2.0
        # Compensation gates, off at dark, and the follower's drain overlap
        for device in ("MN5", "MN6"):
            size = block.sizes.get(device)
            if size:
                capacitance += (OXIDE_CAP["n"] * gate_area(size) * (1.0 - 1.0 / slope)
                                + 2.0 * OVERLAP_CAP["n"] * total_width(size))
        capacitance += OVERLAP_CAP["p"] * total_width(block.sizes["MP3"])
        return capacitance + self.capacitor(block.sizes.get("CLOG"))

    @staticmethod
    def capacitor(size):
        """CLOG, a pfet in strong inversion from LOG to VDD."""
        if not size:
            return 0.0
        return OXIDE_CAP["p"] * gate_area(size) + 2.0 * OVERLAP_CAP["p"] * total_width(size)

    def channel_leak(self, corner, size=None, level=None):
        """MN3's channel current from REF at VDD into LOG, gate off, by default
        with LOG at its least level."""
        block = self.block
        if level is None:
            level = self.log_level(corner, block.targets["photocurrent_min"])
        vdd = block.corners[corner].vdd
        return block.current("MN3", corner, -level, vdd - level, level, size=size)

    def leakage(self, corner):
        """Leak into LOG in the signal phase, with MN1 on and MN3 off.

        MN3's LOG diffusion is an n junction in the substrate reverse biased
        by LOG's few mV, which draws femtoamperes out of LOG, so only its
        channel counts."""
        return self.channel_leak(corner)

    def reference_drive(self, corner):
        """Margin of the reference segments in the reference phase.

        MN3 passes the five segments' current from REF down to LOG at its
        reference level, gate at VDD and body on VSS. The segments stay
        current sources while VDD - REF exceeds their saturation voltage; a
        switch that cannot pass the current leaves REF at VDD."""
        block = self.block
        supply = block.corners[corner].vdd
        level = self.log_reference(corner)
        carried = lambda drops: block.current("MN3", corner, supply - level, drops, level)
        drop = grid_root(carried, 1e-4, supply - level, self.reference_total)
        reference = supply if drop is None else level + drop
        segment = block.inversion_level("MP1", corner, self.reference_segment, REFERENCE_DRAIN)
        return supply - reference - ekv.saturation_voltage(segment, block.corners[corner].ut)

    # Budgets --------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        low = block.targets["photocurrent_min"]
        decades = [low * 10 ** step for step in range(5)]
        for name in block.corners:
            figures = block.figures[name]
            levels = [self.log_level(name, current) for current in decades]
            figures["log_levels_v"] = levels
            figures["log_swing_v"] = levels[-1] - levels[0]
            figures["decade_slopes_mv"] = [1e3 * (b - a) for a, b in zip(levels, levels[1:])]
            figures["log_reference_v"] = self.log_reference(name)
            figures["load_current_max_a"] = self.load_current(name, block.targets["photocurrent_max"])
            figures["log_capacitance_f"] = self.log_capacitance(name, low)
            block.add("load_ic", name, self.load_ic(name), block.targets["load_ic_max"], "max", "",
                      "load inversion coefficient at the largest load current")
            figures["reference_drive_v"] = self.reference_drive(name)
            block.add("reference_drive", name, figures["reference_drive_v"],
                      block.targets["headroom_min"], "min", "V",
                      "reference segment headroom with MN3 passing the reference current")
            leakage = self.leakage(name)
            figures["leakage_a"] = leakage
            if name == "ff_hot":
                block.add("leakage", name, leakage, block.targets["leakage_max"], "max", "A",
                          "off-switch leakage into LOG")
