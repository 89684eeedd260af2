# ============================================================================
# kick.py  Row-select kick, its compensation and the dark recovery
# ============================================================================

import math

import numpy as np

from . import readout
from .block import OVERLAP_CAP, OXIDE_CAP, fingers, gate_area, grid_root, total_width

COMPENSATION_STEPS = tuple(round(0.05 * step, 2) for step in range(13))   # um over MN6
CAPACITOR_AREAS    = (0.063, 1, 2, 3, 4, 6, 8, 10, 13, 16, 20, 25, 30, 40)  # um2 of CLOG
CHARGE_POINTS      = 32
LEAST_SOURCE       = 1e-3        # V, SF is never taken below this when idle
GATE_RANGE_LOW     = -0.45       # V of MP3 source-gate voltage, inside the fitted range
SETTLE_POINT       = 2e-6        # s after the select edge where the sum is budgeted
ERROR_GRAIN        = 50e-6       # V, errors this close count as equal so CLOG stays small

# Saturated channel's two thirds of Cox, lifted by the gate's fringe to source
# and well. A charge sweep of pfet_01v8_lvt 0.42/0.35 um gave 0.75 to 0.79.
STRONG_GATE_SHARE  = 0.75


def capacitor_size(area, finger):
    """A CLOG of about the given gate area, fingers no longer than finger."""
    length = round(min(finger, max(0.15, math.sqrt(area))), 2)
    return dict(fingers(area / length, finger), l=length)


class Kick:
    """Charge that selecting a row moves into LOG, and LOG one frame after a read."""

    def __init__(self, block, front, follower):
        self.block = block
        self.front = front
        self.follower = follower

    @property
    def currents(self):
        low = self.block.targets["photocurrent_min"]
        return tuple(low * 10 ** step for step in range(5))

    # MP3's gate charge -------------------------------------------------------

    def leak_into_source(self, corner, sources, column):
        """MP4's channel leakage from COL into SF with the select gate off.

        MN4 sees a negative gate-source voltage and leaks far less, so it is left
        out. Where COL sits so far below VDD that MP4's gate voltage leaves the
        fitted range, the leakage is taken as none."""
        block = self.block
        supply = block.corners[corner].vdd
        vsg = column - supply
        if vsg < block.table.model.gate_range[0]:
            return np.zeros_like(np.asarray(sources, dtype=float))
        return block.current("MP4", corner, vsg, column - sources, supply - column)

    def idle_source(self, corner, log, column):
        """SF of an unselected pixel, where MP3 sinks what the select gate leaks in.

        Without leakage SF falls until only the junctions of its well hold it,
        taken as LEAST_SOURCE or the lowest fitted MP3 bias."""
        block = self.block
        selected = self.follower.source(corner, log)
        low = max(LEAST_SOURCE, log + GATE_RANGE_LOW)

        def balance(sources):
            sink = np.asarray(block.current("MP3", corner, sources - log, sources, 0.0))
            leak = np.maximum(self.leak_into_source(corner, sources, column), 1e-30)
            with np.errstate(divide="ignore"):
                return np.log(np.maximum(sink, 1e-30)) - np.log(leak)

        ends = balance(np.array([low, selected]))
        if ends[0] >= 0.0:
            return low
        if ends[1] <= 0.0:
            return selected
        return grid_root(balance, low, selected, 0.0)

    def gate_charge(self, corner, log, start, end):
        """Charge into MP3's gate as its source and well rise from start to end.

        Cgg runs from the depletion share 1 - 1/n in weak inversion to the
        saturated share in strong, weighted by (q / (1 + q))^2, q the normalised
        channel charge at IC = I / (IS W / L). That weight followed a charge
        sweep of the kit's device within 15 % from 0.2 to 0.95 V of source."""
        block = self.block
        device = block.model("MP3", corner)
        oxide = OXIDE_CAP["p"] * gate_area(block.sizes["MP3"])
        values = []
        for index in range(CHARGE_POINTS + 1):
            source = start + (end - start) * index / CHARGE_POINTS
            specific, slope, _ = device.parameters(source, 0.0)
            level = device.current(source - log, source, 0.0) / (specific * device.ratio)
            charge = (math.sqrt(1.0 + 4.0 * level) - 1.0) / 2.0
            share = (charge / (1.0 + charge)) ** 2
            values.append(oxide * ((1.0 - 1.0 / slope) * (1.0 - share) + STRONG_GATE_SHARE * share))
        width = (end - start) / CHARGE_POINTS
        return width * (sum(values) - 0.5 * (values[0] + values[-1]))

    def follower_charges(self, corner, photocurrent):
        """MP3's gate charge from its idle SF in the frame wait to selected, and
        the part of it that SF gave up when the lead-in read pulled COL down.

        COL sits at VDD through the bench's frame wait, and MP4 leaks SF up. From
        the lead-in read on, COL stays near the reference level, MP4 no longer
        leaks and SF falls, pulling LOG down, which a bright pixel recovers
        before its read and a dark one does not."""
        log = self.front.log_level(corner, photocurrent)
        waiting = self.idle_source(corner, log, self.block.corners[corner].vdd)
        column = self.follower.column(corner, self.front.log_reference(corner))
        reading = self.idle_source(corner, log, column)
        selected = self.follower.source(corner, log)
        return (self.gate_charge(corner, log, waiting, selected),
                self.gate_charge(corner, log, reading, waiting))

    def compensation_charge(self, corner, sizes=None):
        """RSB falls and RS rises by VDD, each coupling through two gate overlaps."""
        sizes = sizes or self.block.sizes
        difference = total_width(sizes["MN5"]) - total_width(sizes["MN6"])
        return 2.0 * OVERLAP_CAP["n"] * difference * self.block.corners[corner].vdd

    # Recovery ------------------------------------------------------------------

    def recovery_time(self):
        schedule = readout.timing(self.block.design)
        return schedule.frame - schedule.row(1) + SETTLE_POINT

    def leftover(self, corner, photocurrent, capacitance):
        """LOG above its level a frame after the reference phase left it far above.

        The diode load discharges LOG as V ln(1 / (1 - exp(-t / tau))), with
        tau = C V / I, once it is within a few V of its level. V is the load's
        local dLOG / d ln I, which falls below n UT where LOG sits within a few
        UT of VSS and the diode leaves saturation."""
        voltage = self.front.log_step(corner, photocurrent)
        tau = self.time_constant(corner, photocurrent, capacitance)
        decay = math.exp(-self.recovery_time() / tau)
        return -voltage * math.log1p(-decay)

    # Sizing ----------------------------------------------------------------------

    def parts(self, corner, photocurrent):
        """Charges, LOG capacitance without CLOG and transfer to COL at one point."""
        block = self.block
        saved = block.sizes.pop("CLOG", None)
        try:
            capacitance = self.front.log_capacitance(corner, photocurrent)
        finally:
            if saved is not None:
                block.sizes["CLOG"] = saved
        log = self.front.log_level(corner, photocurrent)
        return (*self.follower_charges(corner, photocurrent), capacitance,
                self.follower.transfer(corner, log))

    def since_lead_in(self, photocurrent):
        """Time from the lead-in read to this photocurrent's row on the second read."""
        low = self.block.targets["photocurrent_min"]
        slot = round(math.log10(photocurrent / low))
        return (slot + 1) * readout.timing(self.block.design).row(2)

    def error(self, corner, photocurrent, sizes=None, parts=None):
        """COL minus its level at the settle point of the second read."""
        sizes = sizes or self.block.sizes
        charge, fallen, parasitic, transfer = parts or self.parts(corner, photocurrent)
        capacitance = parasitic + self.front.capacitor(sizes["CLOG"])
        tau = self.time_constant(corner, photocurrent, capacitance)
        charge += fallen * (1.0 - math.exp(-self.since_lead_in(photocurrent) / tau))
        kick = (charge - self.compensation_charge(corner, sizes)) / capacitance
        kick *= math.exp(-SETTLE_POINT / tau)
        return transfer * (kick + self.leftover(corner, photocurrent, capacitance))

    def time_constant(self, corner, photocurrent, capacitance):
        voltage = self.front.log_step(corner, photocurrent)
        return capacitance * voltage / self.front.load_current(corner, photocurrent)

    def run(self):
        """MN6 at the least size, MN5 wider by the step that centres the error."""
        block = self.block
        choices = block.choices
        least = {"w": 0.42, "l": 0.15, "nf": 1}
        finger = choices["capacitor_finger"]
        block.place("MN6", dict(least))
        if block.fixed("MN5"):
            block.place("MN5", dict(least))
        else:
            block.sizes["MN5"] = dict(least)
        if block.fixed("MN5") and block.fixed("CLOG"):
            block.place("CLOG", {})
            return
        parts = {(name, current): self.parts(name, current)
                 for name in block.corners for current in self.currents}
        steps = [0.0] if block.fixed("MN5") else COMPENSATION_STEPS
        areas = [None] if block.fixed("CLOG") else CAPACITOR_AREAS
        best = None
        for step in steps:
            for area in areas:
                sizes = dict(block.sizes)
                if not block.fixed("MN5"):
                    sizes["MN5"] = dict(least, w=round(0.42 + step, 2))
                sizes["CLOG"] = (dict({"nf": 1}, **block.design.fixed["CLOG"]) if area is None
                                 else capacitor_size(area, finger))
                worst = max(abs(self.error(name, current, sizes, parts[(name, current)]))
                            for name, current in parts)
                key = (round(worst / ERROR_GRAIN), gate_area(sizes["CLOG"]), step)
                if best is None or key < best[0]:
                    best = (key, sizes["MN5"], sizes["CLOG"])
        if not block.fixed("MN5"):
            block.place("MN5", dict(best[1]))
        block.place("CLOG", dict(best[2]))

    # Budgets ---------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        for name in block.corners:
            figures = block.figures[name]
            low = self.currents[0]
            charge, _, parasitic, transfer = self.parts(name, low)
            capacitance = parasitic + self.front.capacitor(block.sizes["CLOG"])
            log = self.front.log_level(name, low)
            figures["idle_source_v"] = self.idle_source(name, log, block.corners[name].vdd)
            figures["follower_charge_c"] = charge
            figures["compensation_charge_c"] = self.compensation_charge(name)
            figures["kick_v"] = transfer * (charge - self.compensation_charge(name)) / capacitance
            figures["leftover_v"] = transfer * self.leftover(name, low, capacitance)
            errors = [self.error(name, current) for current in self.currents]
            figures["second_read_errors_v"] = errors
            worst = max(errors, key=abs)
            block.add("recovery", name, abs(worst), block.targets["settle_error"], "max", "V",
                      "kick and leftover on COL 2 us into the second read, 10 pA to 100 nA")
