# ============================================================================
# block.py  Sizes, device models and budgets shared by the sizers
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from . import topology
from .budget import Budget
from .kit import DEVICE_KINDS
from .models import ModelError

# Oxide and overlap capacitance of the 1.8 V devices, from the kit's toxe and cgso
OXIDE_CAP    = {"n": 8.32e-15, "p": 8.16e-15}    # F/um2
OVERLAP_CAP  = {"n": 0.25e-15, "p": 0.05e-15}    # F/um, each side
JUNCTION_CAP = 1.0e-15                           # F/um of drain width, area and sidewall
MIM_AREA_CAP = 2.0e-15                           # F/um2
MIM_EDGE_CAP = 0.19e-15                          # F/um
FINGER_MAX   = 5.0                               # um, widest finger drawn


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
    crossings:   dict = field(default_factory=dict)   # corner -> name -> value, predicted only


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def fingers(total_width, finger_max=FINGER_MAX, width_min=0.42):
    """Splits a total width into equal fingers no wider than finger_max."""
    total_width = max(total_width, width_min)
    count = max(1, math.ceil(total_width / finger_max - 1e-9))
    width = math.ceil(total_width / count * 100 - 1e-6) / 100
    return {"w": max(width, width_min), "nf": count}


def total_width(size):
    return size["w"] * size.get("nf", 1)


def gate_area(size):
    return total_width(size) * size["l"]


def mim_capacitance(size):
    return MIM_AREA_CAP * size["w"] * size["l"] + MIM_EDGE_CAP * 2 * (size["w"] + size["l"])


def mim_side(capacitance):
    """Side of a square MIM capacitor, rounded up to 0.1 um."""
    edge = MIM_EDGE_CAP * 4
    side = (-edge + math.sqrt(edge * edge + 4 * MIM_AREA_CAP * capacitance)) / (2 * MIM_AREA_CAP)
    return max(2.0, math.ceil(side * 10 - 1e-6) / 10)


def grid_root(function, low, high, target, points=48, passes=3):
    """Where a rising function of an array first reaches target, by nested grids.

    Each pass evaluates one array of points and narrows to the bracketing pair,
    so a root to a part in 48 cubed costs three calls."""
    for _ in range(passes):
        values = np.linspace(low, high, points)
        results = np.asarray(function(values), dtype=float)
        above = np.nonzero(results >= target)[0]
        if len(above) == 0:
            return None
        first = above[0]
        if first == 0:
            return None if results[0] > target else low
        low, high = values[first - 1], values[first]
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

class Block:
    """Design, corners, device table and the sizes placed so far."""

    def __init__(self, design, corners, table):
        self.design = design
        self.targets = design.targets
        self.choices = design.choices
        self.corners = {corner.name: corner for corner in corners}
        self.table = table
        self.sizes = {}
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

    def current(self, device, corner, vgs, vds, vsb=0.0, size=None):
        try:
            return self.model(device, corner, size).current(vgs, vds, vsb)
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

    def unfitted_fingers(self, corner):
        """Placed multi-finger devices that the table has no fit of at their finger count."""
        names = []
        for device, size in self.sizes.items():
            kind = topology.DEVICES[device].kind
            if DEVICE_KINDS[kind]["polarity"] and size.get("nf", 1) > 1 \
                    and not self.model(device, corner).own_fingers:
                names.append(f"{device} {size['w']:g}/{size['l']:g} um nf {size['nf']}")
        return names

    def check_fingers(self):
        """One budget a corner, broken by each device taken as nf times one finger."""
        for corner in self.corners:
            names = self.unfitted_fingers(corner)
            text = "multi-finger devices taken as nf times one finger"
            if names:
                text += f" ({', '.join(names)}, to be fitted by `dawnlog characterise --fingers`)"
            self.add("finger_fit", corner, len(names), 0, "max", "", text)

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

    def add(self, name, corner, value, limit, sense, unit, text):
        self.budgets.append(Budget(name, corner, float(value), float(limit), sense, unit, text))
