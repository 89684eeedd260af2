# ============================================================================
# kick.py  Row-select kick, its compensation and the dark recovery
# ============================================================================

import math

import numpy as np

from . import readout
from .block import (JUNCTION_CAP, OVERLAP_CAP, OXIDE_CAP, fingers, gate_area, grid_root,
                    total_width)
from .topology import PIXELS_PER_COLUMN

COMPENSATION_STEPS = tuple(round(0.02 * step, 2) for step in range(-30, 31))  # um, MN5 over MN6
CAPACITOR_AREAS    = (0.063, 1, 2, 3, 4, 6, 8, 10, 13, 16, 20, 25, 30, 40)  # um2 of CLOG
LEAST_WIDTH        = 0.42        # um, MN5 and MN6
CHARGE_POINTS      = 32
LEAST_SOURCE       = 1e-3        # V, SF is never taken below this when idle
GATE_RANGE_LOW     = -0.45       # V of MP3 source-gate voltage, inside the fitted range
SETTLE_POINT       = 2e-6        # s after the select edge where the sum is budgeted
ERROR_GRAIN        = 50e-6       # V, errors this close count as equal so CLOG stays small

# A tenth more C_LOG raises the dark leftover by half or more, so LOG's
# routing in the first extracted layout is counted beside the devices' own
ROUTING_CAP        = 14e-15      # F on LOG

# Saturated channel's two thirds of Cox, lifted by the gate's fringe to source
# and well. A charge sweep of pfet_01v8_lvt 0.42/0.35 um gave 0.75 to 0.79.
STRONG_GATE_SHARE  = 0.75


def capacitor_size(area, finger):
    """A CLOG of about the given gate area, fingers no longer than finger."""
    length = round(min(finger, max(0.15, math.sqrt(area))), 2)
    return dict(fingers(area / length, finger), l=length)


def compensation_sizes(step):
    """MN5 and MN6 for a width step of MN5 over MN6; a negative step widens MN6."""
    least = {"w": LEAST_WIDTH, "l": 0.15, "nf": 1}
    return (dict(least, w=round(LEAST_WIDTH + max(step, 0.0), 2)),
            dict(least, w=round(LEAST_WIDTH + max(-step, 0.0), 2)))


class Kick:
    """Charge that selecting a row moves into LOG, and LOG one frame after a read.

    Another row holds COL through the frame wait, as one does in a column of
    480 rows, so COL never rises to VDD and no pixel's SF is lifted by it."""

    def __init__(self, block, front, follower):
        self.block = block
        self.front = front
        self.follower = follower
        self.memory = {}

    @property
    def currents(self):
        low = self.block.targets["photocurrent_min"]
        return tuple(low * 10 ** step for step in range(PIXELS_PER_COLUMN))

    # Schedule -------------------------------------------------------------------

    def slot(self, photocurrent, order):
        """Read slot of a photocurrent, ascending or descending."""
        step = round(math.log10(photocurrent / self.block.targets["photocurrent_min"]))
        return readout.slot_of(order, step)

    def since_lead_in(self, photocurrent, order):
        """Time from the start of the held row's last read to this photocurrent's
        second read."""
        return (self.slot(photocurrent, order) + 1) * readout.timing(self.block.design).row(1)

    def idle_time(self):
        """Time from a pixel's first read to its second, with its select gate off."""
        schedule = readout.timing(self.block.design)
        return schedule.frame - schedule.row(1)

    def held_column(self, corner):
        """COL through the frame wait, at the held row's signal level."""
        return self.follower.column(corner, self.front.log_level(corner, readout.HOLD_CURRENT))

    def previous_column(self, corner, photocurrent, order):
        """COL before the select edge, at the reference level of the row read before.

        The held row's REF carries one segment, the measured rows' all five."""
        if self.slot(photocurrent, order) > 0:
            return self.follower.column(corner, self.front.log_reference(corner))
        current = self.front.reference_segment
        log = self.front.remembered(("level", corner, current), lambda: (
            self.block.gate_voltage("MN2", corner, current)))
        return self.follower.column(corner, log)

    # MP3's gate charge -------------------------------------------------------

    def source_capacitance(self):
        """SF with the select gate off: the source diffusions and overlaps on it."""
        sizes = self.block.sizes
        capacitance = 0.0
        for device, kind in (("MP3", "p"), ("MP4", "p"), ("MN4", "n")):
            width = total_width(sizes[device])
            capacitance += OVERLAP_CAP[kind] * width + JUNCTION_CAP * width / 2.0
        return capacitance

    def leak_into_source(self, corner, sources, column):
        """Channel leakage of MP4 and MN4 from COL into SF with the select gate off.

        A bias that leaves the fitted gate range is deep in weak inversion, and
        its leakage is taken as none."""
        block = self.block
        supply = block.corners[corner].vdd
        low = block.table.model.gate_range[0]
        sources = np.atleast_1d(np.asarray(sources, dtype=float))
        total = np.zeros_like(sources)
        if column - supply >= low:
            total += block.current("MP4", corner, column - supply, column - sources,
                                   supply - column)
        inside = -sources >= low
        if np.any(inside):
            total[inside] += block.current("MN4", corner, -sources[inside],
                                           column - sources[inside], sources[inside])
        return total

    def idle_source(self, corner, log, column, time):
        """SF of an unselected pixel a time after its row was deselected.

        MP3 discharges SF from its selected level. Where nothing leaks in, SF
        falls as n UT ln t, its current C n UT / t; where the select gate leaks
        more, SF rests where MP3 sinks that leak. SF is never taken below the
        lowest fitted MP3 bias or LEAST_SOURCE."""
        block = self.block
        selected = self.follower.source(corner, log)
        low = max(LEAST_SOURCE, log + GATE_RANGE_LOW)
        slope = block.model("MP3", corner).parameters(selected, 0.0)[1]
        decay = self.source_capacitance() * slope * block.corners[corner].ut / time

        def balance(sources):
            sink = np.asarray(block.current("MP3", corner, sources - log, sources, 0.0))
            drawn = self.leak_into_source(corner, sources, column) + decay
            return np.log(np.maximum(sink, 1e-30)) - np.log(drawn)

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

    def follower_charges(self, corner, photocurrent, order):
        """MP3's gate charge from SF at the end of the frame wait to selected, and
        the part of it that SF moves while the rows before it are read.

        Through the wait COL sits at the held row's signal level; from the
        held row's last read on, it sits near the reference levels."""
        key = (corner, photocurrent, order) + tuple(
            tuple(sorted(self.block.sizes[name].items())) for name in ("MN2", "MP3", "MP4", "MN4"))
        if key not in self.memory:
            self.memory[key] = self.solve_charges(corner, photocurrent, order)
        return self.memory[key]

    def solve_charges(self, corner, photocurrent, order):
        log = self.front.log_level(corner, photocurrent)
        idle = self.idle_time()
        since = self.since_lead_in(photocurrent, order)
        waiting = self.idle_source(corner, log, self.held_column(corner), idle - since)
        reading = self.idle_source(corner, log, self.previous_column(corner, photocurrent, order),
                                   idle)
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

    def parts(self, corner, photocurrent, order):
        """Charges, LOG capacitance without CLOG and transfer to COL at one point."""
        block = self.block
        saved = block.sizes.pop("CLOG", None)
        try:
            capacitance = self.front.log_capacitance(corner, photocurrent) + ROUTING_CAP
        finally:
            if saved is not None:
                block.sizes["CLOG"] = saved
        log = self.front.log_level(corner, photocurrent)
        return (*self.follower_charges(corner, photocurrent, order), capacitance,
                self.follower.transfer(corner, log), self.since_lead_in(photocurrent, order))

    def error(self, corner, photocurrent, order, sizes=None, parts=None):
        """COL minus its level at the settle point of the second read."""
        sizes = sizes or self.block.sizes
        charge, fallen, parasitic, transfer, since = (parts
                                                      or self.parts(corner, photocurrent, order))
        capacitance = parasitic + self.front.capacitor(sizes["CLOG"])
        tau = self.time_constant(corner, photocurrent, capacitance)
        charge += fallen * (1.0 - math.exp(-since / tau))
        kick = (charge - self.compensation_charge(corner, sizes)) / capacitance
        kick *= math.exp(-SETTLE_POINT / tau)
        return transfer * (kick + self.leftover(corner, photocurrent, capacitance))

    def time_constant(self, corner, photocurrent, capacitance):
        voltage = self.front.log_step(corner, photocurrent)
        return capacitance * voltage / self.front.load_current(corner, photocurrent)

    def run(self):
        """MN5 and MN6 from the least size, one widened by the step that centres
        the error, with the CLOG of the least worst error over both orders."""
        block = self.block
        finger = block.choices["capacitor_finger"]
        fixed = block.fixed("MN5") or block.fixed("MN6")
        least = compensation_sizes(0.0)
        for name, size in zip(("MN5", "MN6"), least):
            if fixed:
                block.place(name, dict(size))
            else:
                block.sizes[name] = dict(size)
        if fixed and block.fixed("CLOG"):
            block.place("CLOG", {})
            return
        parts = {(name, current, order): self.parts(name, current, order)
                 for name in block.corners for current in self.currents for order in readout.ORDERS}
        steps = [None] if fixed else COMPENSATION_STEPS
        areas = [None] if block.fixed("CLOG") else CAPACITOR_AREAS
        best = None
        for step in steps:
            for area in areas:
                sizes = dict(block.sizes)
                if step is not None:
                    sizes["MN5"], sizes["MN6"] = compensation_sizes(step)
                sizes["CLOG"] = (dict({"nf": 1}, **block.design.fixed["CLOG"]) if area is None
                                 else capacitor_size(area, finger))
                worst = max(abs(self.error(*point, sizes, parts[point])) for point in parts)
                key = (round(worst / ERROR_GRAIN), gate_area(sizes["CLOG"]), abs(step or 0.0))
                if best is None or key < best[0]:
                    best = (key, sizes["MN5"], sizes["MN6"], sizes["CLOG"])
        if not fixed:
            block.place("MN5", dict(best[1]))
            block.place("MN6", dict(best[2]))
        block.place("CLOG", dict(best[3]))

    # Budgets ---------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        for name in block.corners:
            figures = block.figures[name]
            parts = {(current, order): self.parts(name, current, order)
                     for current in self.currents for order in readout.ORDERS}
            low = self.currents[0]
            charge, _, parasitic, transfer, _ = parts[(low, readout.ORDERS[0])]
            capacitance = parasitic + self.front.capacitor(block.sizes["CLOG"])
            log = self.front.log_level(name, low)
            figures["idle_source_v"] = self.idle_source(name, log, self.held_column(name),
                                                        self.idle_time())
            figures["follower_charge_c"] = charge
            figures["compensation_charge_c"] = self.compensation_charge(name)
            figures["kick_v"] = transfer * (charge - self.compensation_charge(name)) / capacitance
            figures["leftover_v"] = transfer * self.leftover(name, low, capacitance)
            errors = {order: [self.error(name, current, order, parts=parts[(current, order)])
                              for current in self.currents] for order in readout.ORDERS}
            for order in readout.ORDERS:
                figures[f"second_read_{order}_v"] = errors[order]
            figures["second_read_errors_v"] = [max(pair, key=abs) for pair in zip(*errors.values())]
            worst = max(figures["second_read_errors_v"], key=abs)
            block.add("recovery", name, abs(worst), block.targets["second_read_error_max"], "max",
                      "V", "kick and leftover on COL 2 us into the second read, 10 pA to 100 nA, "
                      "both orders")
