# ============================================================================
# chain.py  Weak-inversion log slope of the readout chain
# ============================================================================

import math

from scipy.optimize import brentq

from .block import SizingError
from .models import ModelError
from .slope import decade_slopes

DECADES     = 5                           # photocurrents, 10 pA to 100 nA
UNLIT_FLOOR = 1e-12                       # V, least LOG the law is solved at


class Chain:
    """Each decade's slope on OUT, from the load's weak-inversion law.

    The load follows its exponential law however hard it is driven, so a load
    pushed out of weak inversion shows as a slope error on the bench. The
    detector, the off-switch leakage, the follower, the select gate, the SCDS
    gain and the buffer are taken at their own operating points."""

    def __init__(self, block, front, follower, column):
        self.block = block
        self.front = front
        self.follower = follower
        self.column = column

    def photocurrents(self):
        low = self.block.targets["photocurrent_min"]
        return [low * 10 ** step for step in range(DECADES)]

    def load_currents(self, corner):
        """Current through the load in the signal phase, leakage included."""
        leak = self.front.leakage(corner)
        return [self.front.load_current(corner, current) + leak for current in self.photocurrents()]

    def log_levels(self, corner, currents):
        """LOG on the weak-inversion law, anchored to the full model at the least current."""
        device = self.block.model("MN2", corner)
        try:
            anchor = device.gate_voltage(currents[0])
            offset = math.log(currents[0]) - device.weak_log_current(anchor, anchor)
            high = self.block.table.model.gate_range[1]
            levels = [anchor]
            for current in currents[1:]:
                levels.append(self.law_level(corner, device, offset, current, levels[-1], high))
        except ModelError as error:
            raise SizingError(f"MN2: {error}") from None
        return levels

    @staticmethod
    def law_level(corner, device, offset, current, low, high):
        """LOG between two levels at which the anchored law carries a current."""
        error = lambda level: device.weak_log_current(level, level) + offset - math.log(current)
        if error(high) < 0.0 or error(low) > 0.0:
            raise SizingError(f"the load's weak-inversion law cannot carry {current:.3g} A "
                              f"between {low:.3g} and {high:.3g} V at {corner}")
        return brentq(error, low, high, xtol=1e-7)

    def outputs(self, corner, levels):
        columns = [self.follower.column(corner, level) for level in levels]
        return columns, [self.column.output(corner, self.column.clamp_voltage, level)
                         for level in columns]

    def dark_terms(self, corner, currents, levels, outputs):
        """The darkest decade's currents at 10 pA and the unlit level, from the law's terms.

        The load's forward current is the photocurrent with the detector's gain,
        the detector's current at zero photocurrent, MN3's channel leak and the
        load's own reverse current. Junctions on LOG are not in the model."""
        detector = self.front.detectors[corner]
        low = self.photocurrents()[0]
        unlit = detector.unlit_load()
        switch = self.front.leakage(corner)
        ut = self.block.corners[corner].ut
        device = self.block.model("MN2", corner)
        try:
            offset = math.log(currents[0]) - device.weak_log_current(levels[0], levels[0])
            unlit_level = self.law_level(corner, device, offset, unlit + switch,
                                         UNLIT_FLOOR, levels[0])
        except ModelError as error:
            raise SizingError(f"MN2: {error}") from None
        unlit_output = self.outputs(corner, [unlit_level])[1][0]
        return {"step_mv":       float(decade_slopes(outputs)[0]),
                "unlit_step_mv": float(decade_slopes([unlit_output, outputs[0]])[0]),
                "log_level_v":   levels[0],
                "unlit_level_v": unlit_level,
                "light_a":       detector.load(low) - unlit,
                "currents_a":    {"reverse":  currents[0] / math.expm1(levels[0] / ut),
                                  "switch":   switch,
                                  "detector": unlit}}

    def evaluate(self):
        for name in self.block.corners:
            figures = self.block.figures[name]
            currents = self.load_currents(name)
            levels = self.log_levels(name, currents)
            columns, outputs = self.outputs(name, levels)
            figures["dark_decade"] = self.dark_terms(name, currents, levels, outputs)
            detector = self.front.detectors[name]
            figures["detector_exponents"] = [detector.decade_exponent(current)
                                             for current in self.photocurrents()[:-1]]
            figures["slope_load_currents_a"] = currents
            figures["slope_log_levels_v"] = levels
            figures["slope_column_levels_v"] = columns
            figures["slope_output_levels_v"] = outputs
            figures["slope_decades_mv"] = decade_slopes(outputs)
