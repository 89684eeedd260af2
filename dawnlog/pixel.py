# ============================================================================
# pixel.py  Sizing and budgets of the logarithmic pixel block
# ============================================================================

import math
from dataclasses import dataclass, field

from . import ekv, topology
from .budget import Budget, worst
from .models import ModelError

# Oxide and overlap capacitance of the 1.8 V devices, from the kit's toxe and cgso
OXIDE_CAP   = {"n": 8.32e-15, "p": 8.16e-15}     # F/um2
OVERLAP_CAP = {"n": 0.25e-15, "p": 0.05e-15}     # F/um, each side
JUNCTION_CAP = 1.0e-15                           # F/um of drain width, area and sidewall
WIRE_CAP_X   = 2.0e-15                           # F, routing on X
MIM_AREA_CAP = 2.0e-15                           # F/um2
MIM_EDGE_CAP = 0.19e-15                          # F/um

FINGER_MAX   = 5.0                               # um, widest finger drawn
LEAK_LENGTHS = (0.5, 1.0, 2.0, 4.0)              # um, switch lengths tried for leakage
READ_PHASES  = 3
REFERENCE_DUTY = 2.0 / 3.0                       # MODE low in reference and output phases
SEGMENTS     = topology.PIXELS_PER_COLUMN
STRONG_OVERDRIVE = 0.1                           # V a switch side needs to conduct
BUFFER_INPUT = 0.3                               # V on X for the buffer's operating point
SWITCH_DRAIN = 0.05                              # V across a conducting switch
REFERENCE_DRAIN = 1.0                            # V across a reference segment or mirror
KICK_REFERENCE = 1e-9                            # A, weak-inversion anchor of the kick
LOAD_PASSES  = 12
REFERENCE_PASSES = 6
REFERENCE_LEVEL  = 4.0                           # IC of a reference segment at tt
FOLLOWER_START = 0.9                             # V across a follower, first guess
LOAD_GROWTH  = 1.002                             # over the width the last pass asked for


class SizingError(Exception):
    pass


@dataclass
class Result:
    sizes:       dict
    budgets:     list
    figures:     dict                     # corner -> name -> value
    biases:      dict                     # bench currents and voltages
    warnings:    list = field(default_factory=list)
    notes:       list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def fingers(total_width, finger_max=FINGER_MAX, width_min=0.42):
    """Splits a total width into equal fingers no wider than finger_max."""
    total_width = max(total_width, width_min)
    count = max(1, math.ceil(total_width / finger_max - 1e-9))
    width = math.ceil(total_width / count * 100 - 1e-6) / 100
    return {"w": max(width, width_min), "nf": count}


def total_width(size):
    return size["w"] * size.get("nf", 1)


def ratio(size):
    return total_width(size) / size["l"]


def detector_geometry(design):
    fixed = design.fixed.get("PD", {})
    side = math.sqrt(design.targets["detector_area"])
    width = fixed.get("w", round(side, 2)) * fixed.get("nf", 1)
    return width, fixed.get("l", round(side, 2))


def mim_capacitance(size):
    return MIM_AREA_CAP * size["w"] * size["l"] + MIM_EDGE_CAP * 2 * (size["w"] + size["l"])


def mim_side(capacitance):
    """Side of a square MIM capacitor, rounded up to 0.1 um."""
    edge = MIM_EDGE_CAP * 4
    side = (-edge + math.sqrt(edge * edge + 4 * MIM_AREA_CAP * capacitance)) / (2 * MIM_AREA_CAP)
    return max(2.0, math.ceil(side * 10 - 1e-6) / 10)


def solve(function, low, high, target, steps=80):
    """Bisection of a rising function for function(x) = target."""
    if function(high) < target:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

class PixelSizer:

    def __init__(self, design, corners, table):
        self.design = design
        self.targets = design.targets
        self.choices = design.choices
        self.corners = {corner.name: corner for corner in corners}
        self.table = table
        self.sizes = {}
        self.warnings = []
        self.notes = []
        self.budgets = []
        self.figures = {name: {} for name in self.corners}
        for required in ("tt", "ss_cold", "ff_hot"):
            if required not in self.corners:
                raise SizingError(f"the limits file has no corner {required!r}")

    def model(self, device, corner, size=None):
        """The device's kind from the topology, at a size and a corner."""
        size = size or self.sizes[device]
        try:
            return self.table.device(topology.DEVICES[device].kind, size["w"], size["l"],
                                     self.corners[corner], size.get("nf", 1))
        except ModelError as error:
            raise SizingError(f"{device}: {error}") from None

    def gate_voltage(self, device, corner, current, vds=None, vsb=0.0, size=None):
        try:
            return self.model(device, corner, size).gate_voltage(current, vds, vsb)
        except ModelError as error:
            raise SizingError(f"{device}: {error}") from None

    def diode_slope(self, device, corner, current, size=None):
        """Slope factor of a diode-connected device at a current."""
        level = self.gate_voltage(device, corner, current, None, 0.0, size)
        return self.model(device, corner, size).parameters(level, 0.0)[1]

    def inversion_level(self, device, corner, current, vds=None, vsb=0.0, size=None):
        """IC from gm/ID at a current; vds None is a diode."""
        vgs = self.gate_voltage(device, corner, current, vds, vsb, size)
        return self.model(device, corner, size).inversion_level(vgs, vgs if vds is None else vds, vsb)

    def place(self, device, size):
        """Takes the fixed size where the design file gives one."""
        fixed = self.design.fixed.get(device)
        if fixed:
            size = dict(size, **fixed)
            size.setdefault("nf", 1)
            self.notes.append(f"{device} fixed by the design file at "
                              f"w={size['w']:g} l={size['l']:g} nf={size['nf']}")
        size.setdefault("nf", 1)
        self.sizes[device] = size
        return size

    def fixed(self, device):
        return device in self.design.fixed

    # Photodetector and load -------------------------------------------------

    def size_detector(self):
        width, length = detector_geometry(self.design)
        self.place("PD", {"w": width, "l": length, "nf": 1})
        self.load_currents = {}
        for name in self.corners:
            try:
                detector = self.table.detector(name)
            except ModelError as error:
                raise SizingError(str(error)) from None
            if abs(detector.width - width) > 1e-6 or abs(detector.length - length) > 1e-6:
                raise SizingError(f"the device table holds a {detector.width:g}/{detector.length:g} um "
                                  f"photodetector, the design a {width:g}/{length:g} um one; "
                                  f"run `dawnlog characterise`")
            self.load_currents[name] = detector
        peak = self.targets["photocurrent_max"]
        self.largest_load = max(detector.load(peak) for detector in self.load_currents.values())

    def size_load(self):
        """Widest corner need for IC at the limit; narrow-width effects take a few passes."""
        length = self.choices["load_length"]
        limit = self.targets["load_ic_max"]
        size = dict(fingers(FINGER_MAX), l=length)
        for _ in range(LOAD_PASSES):
            worst = max(self.load_ic(name, size) for name in self.corners)
            if worst <= limit and size["w"] * size["nf"] > FINGER_MAX:
                break
            size = dict(fingers(total_width(size) * worst / limit * LOAD_GROWTH), l=length)
        self.place("MN2", size)

    def load_ic(self, corner, size=None):
        return self.inversion_level("MN2", corner, self.largest_load, size=size)

    def size_reference(self):
        self.reference_total = self.targets["reference_ratio"] * self.largest_load
        segment = self.reference_total / SEGMENTS
        length = self.choices["reference_length"]
        # Inversion coefficient of four at tt, for matching of the segments
        size = dict(fingers(1.0), l=length)
        for _ in range(REFERENCE_PASSES):
            level = self.inversion_level("MP1", "tt", segment, REFERENCE_DRAIN, size=size)
            size = dict(fingers(max(0.42, total_width(size) * level / REFERENCE_LEVEL)), l=length)
        size = self.place("MP1", size)
        self.place("MREF", dict(size))
        self.reference_segment = segment

    def switch_leakage(self, device, corner, size=None):
        """Off current at zero gate voltage and VDD across, junctions included."""
        try:
            return self.model(device, corner, size).off_current(self.corners[corner].vdd)
        except ModelError as error:
            raise SizingError(f"{device}: {error}") from None

    def refused(self, device, size):
        """Screen refusals, at any corner of the block, of the fits behind a size.

        A size next to a fit that could not be made counts as refused too."""
        reasons = []
        for name in self.corners:
            try:
                reasons += self.model(device, name, size).refusals
            except SizingError as error:
                reasons.append(str(error))
        return reasons

    def size_switches(self):
        hot = "ff_hot"
        for device in ("MP2", "MN1"):
            if self.fixed(device):
                self.place(device, {})
                continue
            # Shortest length within half the budget, else the least leaky one
            trials = [{"w": 0.42, "l": length, "nf": 1} for length in LEAK_LENGTHS]
            trials = [size for size in trials if not self.refused(device, size)]
            if not trials:
                raise SizingError(f"the model bin screen refuses every length tried for {device}")
            leaks = [self.switch_leakage(device, hot, size) for size in trials]
            within = [size for size, leak in zip(trials, leaks)
                      if leak <= self.targets["leakage_max"] / 2]
            least = trials[leaks.index(min(leaks))]
            self.place(device, within[0] if within else least)

    # Follower, select and column ------------------------------------------------

    def size_follower(self):
        self.place("MP3", {"w": self.choices["follower_width"],
                           "l": self.choices["follower_length"], "nf": 1})

    def select_drop(self, corner, width):
        """Drop across MP4 at the column current, gate at VSS and body on VDD."""
        size = {"w": width, "l": self.choices["select_length"], "nf": 1}
        device = self.model("MP4", corner, size)
        current = self.choices["column_current"]
        source = self.follower_source(corner, self.log_reference(corner))
        body = self.corners[corner].vdd - source
        function = lambda drop: device.current(source, drop, body)
        return solve(function, 0.0, source, current)

    def size_select(self):
        if self.fixed("MP4"):
            self.place("MP4", {})
            return
        width = 0.42
        while width < 20:
            drop = self.select_drop("ss_cold", width)
            if drop is not None and drop <= self.targets["switch_drop_max"]:
                break
            width = round(width * 1.25, 2)
        self.place("MP4", {"w": width, "l": self.choices["select_length"], "nf": 1})

    def size_column(self):
        column = self.choices["column_current"]
        buffer = self.choices["buffer_current"]
        master = min(column, buffer) / self.targets["bias_ratio_min"]
        unit = {"w": self.choices["mirror_width"], "l": self.choices["mirror_length"], "nf": 1}
        self.place("MBIAS", dict(unit))
        self.place("MLOAD", dict(unit, nf=max(1, round(column / master))))
        self.place("MSRC", dict(unit, nf=max(1, round(buffer / master))))
        self.bias_master = master

        length = self.choices["buffer_length"]
        width = max(4.0, self.targets["buffer_area_min"] / length)
        self.place("MBUF", dict(fingers(width), l=length))

        for device in ("MCLN", "MCIN", "MSLN", "MSIN"):
            self.place(device, {"w": 0.42, "l": 0.15, "nf": 1})
        self.place("MCLP", {"w": 0.84, "l": 0.15, "nf": 1})
        for device in ("MCIP", "MSLP", "MSIP"):
            self.place(device, {"w": 0.84, "l": 0.15, "nf": 1})

    def size_hold(self):
        cx = max(self.x_capacitance(name) for name in self.corners)
        needed = self.targets["hold_ratio_min"] * cx * 1.25
        side = mim_side(needed)
        self.place("CH", {"w": side, "l": side, "nf": 1})

    def size_log_capacitor(self):
        """CLOG for the row-select kick on COL, at the worst corner."""
        needed = 0.0
        for name in self.corners:
            charge, gain = self.kick_charge(name), self.follower_gain(name)
            needed = max(needed, gain * charge / self.targets["kick_max"] - self.log_parasitic())
        area = max(needed / OXIDE_CAP["p"], 0.42 * 0.15)
        finger = self.choices["capacitor_finger"]
        length = round(min(finger, math.sqrt(area)), 2)
        width_total = area / length
        self.place("CLOG", dict(fingers(width_total, finger), l=max(0.15, length)))

    # ----------------------------------------------------------------------------
    # Operating points
    # ----------------------------------------------------------------------------

    def load_current(self, corner, photocurrent):
        return self.load_currents[corner].load(photocurrent)

    def log_level(self, corner, current):
        return self.gate_voltage("MN2", corner, current)

    def log_reference(self, corner):
        return self.log_level(corner, self.reference_total)

    def source_follower_vsg(self, follower, corner, current, gate):
        """Source-gate voltage of a follower in its own well, drain at VSS."""
        vsg = self.gate_voltage(follower, corner, current, FOLLOWER_START)
        return self.gate_voltage(follower, corner, current, gate + vsg)

    def follower_vsg(self, corner, current=None, log=None):
        current = current if current is not None else self.choices["column_current"]
        log = log if log is not None else self.log_reference(corner)
        return self.source_follower_vsg("MP3", corner, current, log)

    def follower_source(self, corner, log):
        return log + self.follower_vsg(corner, log=log)

    def source_follower_gain(self, follower, load, current, corner, gate):
        """Well tied to the source, so only the two output conductances load gm."""
        vsg = self.source_follower_vsg(follower, corner, current, gate)
        source = gate + vsg
        device = self.model(follower, corner)
        gm = device.transconductance(vsg, source)
        conductance = device.output_conductance(vsg, source)
        supply = self.corners[corner].vdd
        mirror = self.model(load, corner)
        mirror_vsg = mirror.gate_voltage(current, supply - source)
        conductance += mirror.output_conductance(mirror_vsg, supply - source)
        return gm / (gm + conductance)

    def follower_gain(self, corner):
        return self.source_follower_gain("MP3", "MLOAD", self.choices["column_current"], corner,
                                         self.log_reference(corner))

    def buffer_gain(self, corner):
        return self.source_follower_gain("MBUF", "MSRC", self.choices["buffer_current"], corner,
                                         BUFFER_INPUT)

    def buffer_vsg(self, corner):
        return self.source_follower_vsg("MBUF", corner, self.choices["buffer_current"],
                                        BUFFER_INPUT)

    def x_capacitance(self, corner):
        """Cx: bootstrapped buffer gate, its drain overlap, SW1 junctions and wiring."""
        size = self.sizes["MBUF"]
        gate = OXIDE_CAP["p"] * total_width(size) * size["l"] * 2.0 / 3.0
        bootstrapped = gate * (1.0 - self.buffer_gain(corner))
        overlap = OVERLAP_CAP["p"] * total_width(size)
        switch = 0.0
        for device in ("MCLN", "MCLP"):
            polarity = "n" if device.endswith("N") else "p"
            width = total_width(self.sizes[device])
            switch += JUNCTION_CAP * width + OVERLAP_CAP[polarity] * width
        return bootstrapped + overlap + switch + WIRE_CAP_X

    def hold_gain(self, corner):
        hold = mim_capacitance(self.sizes["CH"])
        return hold / (hold + self.x_capacitance(corner))

    def log_parasitic(self):
        """Gate of the load and the junctions on LOG, a corner-free estimate."""
        load = self.sizes["MN2"]
        gate = OXIDE_CAP["n"] * total_width(load) * load["l"] * 0.3
        junctions = JUNCTION_CAP * (total_width(load) + total_width(self.sizes["MN1"])
                                    + total_width(self.sizes["MP2"]))
        return gate + junctions

    def log_capacitance(self):
        size = self.sizes["CLOG"]
        return OXIDE_CAP["p"] * total_width(size) * size["l"] + self.log_parasitic()

    def kick_charge(self, corner):
        """Charge moved on LOG when the row is selected and MP3's channel forms."""
        size = self.sizes["MP3"]
        ut = self.corners[corner].ut
        current = self.choices["column_current"]
        vsg = self.follower_vsg(corner)
        follower = self.model("MP3", corner)
        drain = self.log_reference(corner) + vsg
        slope = follower.parameters(drain)[1]
        channel = ekv.inversion_charge(follower.inversion_level(vsg, drain), slope, ut,
                                       OXIDE_CAP["p"] * total_width(size) * size["l"])
        # Unselected, SF floats down until MP3 carries only the select switch's
        # leakage, which lies below the swept gate range, so the last stretch
        # follows the weak-inversion slope from an anchor inside it
        leak = max(self.switch_leakage("MP4", corner), 1e-15)
        anchor = self.follower_vsg(corner, KICK_REFERENCE)
        rise = vsg - anchor + slope * ut * math.log(KICK_REFERENCE / min(leak, KICK_REFERENCE))
        return channel + OVERLAP_CAP["p"] * total_width(size) * rise

    # ----------------------------------------------------------------------------
    # Budgets
    # ----------------------------------------------------------------------------

    def add(self, name, corner, value, limit, sense, unit, text):
        self.budgets.append(Budget(name, corner, value, limit, sense, unit, text))

    def evaluate(self):
        low = self.targets["photocurrent_min"]
        high = self.targets["photocurrent_max"]
        decades = [low * 10 ** step for step in range(5)]
        for name, corner in self.corners.items():
            figures = self.figures[name]
            levels = [self.log_level(name, self.load_current(name, current)) for current in decades]
            figures["log_levels_v"] = levels
            figures["log_swing_v"] = levels[-1] - levels[0]
            figures["decade_slopes_mv"] = [1e3 * (b - a) for a, b in zip(levels, levels[1:])]
            figures["log_reference_v"] = self.log_reference(name)
            figures["load_current_max_a"] = self.load_current(name, high)

            ic = self.load_ic(name)
            self.add("load_ic", name, ic, self.targets["load_ic_max"], "max", "",
                     "load inversion coefficient at the largest load current")

            figures["follower_gain"] = self.follower_gain(name)
            figures["hold_gain"] = self.hold_gain(name)
            figures["buffer_gain"] = self.buffer_gain(name)
            chain = figures["follower_gain"] * figures["hold_gain"] * figures["buffer_gain"]
            figures["output_swing_v"] = figures["log_swing_v"] * chain
            if name == "ss_cold":
                self.add("chain_swing", name, figures["output_swing_v"],
                         self.targets["chain_swing_min"], "min", "V",
                         "readout chain swing, 10 pA to 100 nA")

            cx = self.x_capacitance(name)
            figures["x_capacitance_f"] = cx
            self.add("hold_ratio", name, mim_capacitance(self.sizes["CH"]) / cx,
                     self.targets["hold_ratio_min"], "min", "", "CH over Cx")

            drop = self.select_drop(name, self.sizes["MP4"]["w"])
            if drop is None:
                drop = float("inf")
            load_level = self.inversion_level("MLOAD", name, self.choices["column_current"],
                                              REFERENCE_DRAIN)
            saturation = ekv.saturation_voltage(load_level, corner.ut)
            column_top = figures["log_reference_v"] + self.follower_vsg(name) + drop + saturation
            figures["column_reference_v"] = column_top - saturation
            if name == "ss_cold":
                self.add("headroom", name, corner.vdd - column_top, self.targets["headroom_min"],
                         "min", "V", "column headroom in the reference phase")

            leakage = self.switch_leakage("MP2", name) + self.switch_leakage("MN1", name)
            figures["leakage_a"] = leakage
            if name == "ff_hot":
                self.add("leakage", name, leakage, self.targets["leakage_max"], "max", "A",
                         "off-switch leakage into LOG")

            kick = figures["follower_gain"] * self.kick_charge(name) / self.log_capacitance()
            figures["kick_v"] = kick
            self.add("kick", name, kick, self.targets["kick_max"], "max", "V",
                     "row-select kick left on COL")

            self.evaluate_recovery(name, figures)
            self.evaluate_column_current(name, figures)
        self.evaluate_clamp()

    def evaluate_recovery(self, name, figures):
        """Residual on COL one frame after a read left LOG at the reference level."""
        corner = self.corners[name]
        current = self.load_current(name, self.targets["photocurrent_min"])
        slope = self.diode_slope("MN2", name, current)
        tau = self.log_capacitance() * slope * corner.ut / current
        frame = self.targets["frame_rows"] * READ_PHASES * self.targets["phase_time"]
        residual = -slope * corner.ut * math.log1p(-math.exp(-frame / tau))
        figures["recovery_tau_s"] = tau
        residual *= figures["follower_gain"]
        figures["recovery_v"] = residual
        self.add("recovery", name, residual, self.targets["settle_error"], "max", "V",
                 "dark pixel residual one frame after its read")

    def evaluate_column_current(self, name, figures):
        current = (self.choices["column_current"] + self.choices["buffer_current"]
                   + self.bias_master + self.reference_segment
                   + REFERENCE_DUTY * self.reference_total)
        figures["column_current_a"] = current
        self.add("column_current", name, current, self.targets["column_current_max"], "max", "A",
                 "average column supply current at 1.8 V")

    def clamp_window(self, name):
        corner = self.corners[name]
        figures = self.figures[name]
        span = (figures["hold_gain"] * figures["follower_gain"]
                * (figures["log_reference_v"] - figures["log_levels_v"][0]))
        source_level = self.inversion_level("MSRC", name, self.choices["buffer_current"],
                                            REFERENCE_DRAIN)
        saturation = ekv.saturation_voltage(source_level, corner.ut)
        high = corner.vdd - saturation - self.buffer_vsg(name) - span
        low = 0.0
        figures["x_span_v"] = span
        return low, high

    def evaluate_clamp(self):
        windows = {name: self.clamp_window(name) for name in self.corners}
        low = max(window[0] for window in windows.values())
        high = min(window[1] for window in windows.values())
        chosen = self.choices["clamp_voltage"] or max(low, 0.5 * (low + high))
        self.clamp_voltage = chosen
        for name, (lower, upper) in windows.items():
            self.figures[name]["clamp_window_v"] = [lower, upper]
            margin = min(chosen - lower, upper - chosen)
            self.add("clamp_window", name, margin, self.targets["clamp_margin"], "min", "V",
                     f"VCLAMP {chosen:.3f} V inside the SW1 and buffer window")
            self.check_switch_passes(name, chosen)

    def check_switch_passes(self, name, voltage):
        """One side of SW1 conducts at VCLAMP, each with its body effect."""
        corner = self.corners[name]
        n_threshold = self.model("MCLN", name).parameters(SWITCH_DRAIN, voltage)[2]
        p_threshold = self.model("MCLP", name).parameters(SWITCH_DRAIN, corner.vdd - voltage)[2]
        n_overdrive = corner.vdd - voltage - n_threshold
        p_overdrive = voltage - p_threshold
        self.figures[name]["clamp_overdrive_v"] = max(n_overdrive, p_overdrive)
        self.add("clamp_switch", name, max(n_overdrive, p_overdrive), STRONG_OVERDRIVE, "min", "V",
                 "SW1 overdrive at VCLAMP")

    # ----------------------------------------------------------------------------
    # Whole block
    # ----------------------------------------------------------------------------

    def run(self):
        self.size_detector()
        self.size_load()
        self.size_reference()
        self.size_switches()
        self.size_follower()
        self.size_column()
        self.size_select()
        self.size_hold()
        self.size_log_capacitor()
        self.evaluate()
        for budget in self.budgets:
            if not budget.met:
                self.warnings.append(budget.describe())
        order = [device.name for device in topology.PIXEL_DEVICES + topology.COLUMN_DEVICES]
        sizes = {name: self.sizes[name] for name in order}
        biases = {"ibias_a": self.bias_master, "iref_a": self.reference_segment,
                  "vclamp_v": self.clamp_voltage,
                  "reference_total_a": self.reference_total,
                  "largest_load_a": self.largest_load}
        return Result(sizes=sizes, budgets=self.budgets, figures=self.figures, biases=biases,
                      warnings=self.warnings, notes=self.notes)


def size(design, corners, table):
    return PixelSizer(design, corners, table).run()


def worst_budgets(result):
    """The least-margin entry of each budget over its corners."""
    names = dict.fromkeys(budget.name for budget in result.budgets)
    return [worst([b for b in result.budgets if b.name == name]) for name in names]
