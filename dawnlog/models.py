# ============================================================================
# models.py  Fitted device table and device evaluation
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import ekv
from .kit import read_toml, thermal_voltage


class ModelError(Exception):
    pass


SWEEP_TOLERANCE = 1e-6                   # V past the swept ranges still read
BODY_FORWARD   = 0.05                    # V of forward body bias still read
DERIVATIVE_STEP = 1e-3                   # V, for gm and gds


@dataclass(frozen=True)
class Fit:
    kind:         str
    width:        float                  # um, one finger
    length:       float                  # um
    process:      str
    temp:         float                  # C
    coefficients: np.ndarray             # ln IS, n and VT rows over the model's terms
    weights:      np.ndarray             # shape sets, one row each
    off_current:  tuple                  # A at zero gate and body bias, per off drain
    errors:       dict = field(default_factory=dict)
    refused:      str = ""               # why the model bin screen refuses this size
    unfit:        str = ""               # why no fit could be made


@dataclass
class Model:
    gate_range:  tuple
    drain_max:   float
    body_max:    float
    off_drains:  tuple


@dataclass(frozen=True)
class Detector:
    corner:        str
    width:         float
    length:        float
    photocurrent:  tuple
    load_current:  tuple
    well_drop:     tuple

    def load(self, photocurrent):
        """Load current for a photocurrent, interpolated in log-log."""
        points = list(zip(self.photocurrent, self.load_current))
        if photocurrent <= points[0][0]:
            return photocurrent * points[0][1] / points[0][0]
        if photocurrent >= points[-1][0]:
            return photocurrent * points[-1][1] / points[-1][0]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= photocurrent <= x1:
                share = math.log(photocurrent / x0) / math.log(x1 / x0)
                return math.exp(math.log(y0) + share * math.log(y1 / y0))
        raise ModelError(f"photocurrent {photocurrent} outside the detector table")

    def exponent(self, low, high):
        """Gain exponent d ln I_load / d ln I_ph over a decade."""
        return math.log(self.load(high) / self.load(low)) / math.log(high / low)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def between(values, value):
    """The two grid values around value and the weight of the upper, linear in 1/value."""
    if value in values:
        return value, value, 0.0
    upper = next(grid for grid in values if grid > value)
    lower = max(grid for grid in values if grid < value)
    return lower, upper, (1.0 / lower - 1.0 / value) / (1.0 / lower - 1.0 / upper)


class Table:

    def __init__(self, fits, detectors, model):
        self.model = model
        self.detectors = detectors
        self.grids = {}
        for fit in fits:
            grid = self.grids.setdefault((fit.kind, fit.process, fit.temp), {})
            grid[(fit.length, fit.width)] = fit

    def grid(self, kind, corner):
        key = (kind, corner.process, float(corner.temp))
        if key not in self.grids:
            raise ModelError(f"the device table has no fit of {kind} at {corner.process} "
                             f"{corner.temp:g} C; run `dawnlog characterise`")
        return self.grids[key]

    def extent(self, kind, corner):
        """Fitted lengths and finger widths of a kind at a corner."""
        grid = self.grid(kind, corner)
        return (sorted({length for length, _ in grid}), sorted({width for _, width in grid}))

    def device(self, kind, width, length, corner, fingers=1):
        return Device(self, kind, width, length, corner, fingers)

    def detector(self, corner):
        if corner not in self.detectors:
            raise ModelError(f"the device table has no photodetector fit at {corner}; "
                             f"run `dawnlog characterise`")
        return self.detectors[corner]


# ----------------------------------------------------------------------------
# Device
# ----------------------------------------------------------------------------

class Device:
    """One size at one corner, blended from the fits around it in 1/L and 1/W."""

    def __init__(self, table, kind, width, length, corner, fingers=1):
        lengths, widths = table.extent(kind, corner)
        if not lengths[0] <= length <= lengths[-1]:
            raise ModelError(f"{kind} length {length:g} um is outside the fitted range "
                             f"{lengths[0]:g} to {lengths[-1]:g} um")
        if not widths[0] <= width <= widths[-1]:
            raise ModelError(f"{kind} finger width {width:g} um is outside the fitted range "
                             f"{widths[0]:g} to {widths[-1]:g} um")
        if fingers < 1 or fingers != int(fingers):
            raise ModelError(f"{kind} needs a whole number of fingers, not {fingers}")
        grid = table.grid(kind, corner)
        short, long, length_share = between(lengths, length)
        narrow, wide, width_share = between(widths, width)
        self.parts = []
        for grid_length, length_weight in ((short, 1.0 - length_share), (long, length_share)):
            for grid_width, width_weight in ((narrow, 1.0 - width_share), (wide, width_share)):
                weight = length_weight * width_weight
                if weight > 0.0:
                    self.parts.append((grid[(grid_length, grid_width)], weight))
        unfit = [fit for fit, _ in self.parts if fit.unfit]
        if unfit:
            raise ModelError(f"{kind} {width:g}/{length:g} um at {corner.name} leans on the "
                             f"{unfit[0].width:g}/{unfit[0].length:g} um size, which could not be "
                             f"fitted ({unfit[0].unfit})")
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = int(fingers)
        self.corner = corner
        self.model = table.model
        self.ut = thermal_voltage(corner.temp)

    @property
    def ratio(self):
        return self.fingers * self.width / self.length

    @property
    def refusals(self):
        """Screen refusals of the fitted sizes that this one is blended from."""
        return [f"{fit.width:g}/{fit.length:g} um: {fit.refused}" for fit, _ in self.parts
                if fit.refused]

    def check_bias(self, vgs, vds, vsb):
        low, high = self.model.gate_range
        if np.any((vgs < low - SWEEP_TOLERANCE) | (vgs > high + SWEEP_TOLERANCE)):
            raise ModelError(f"{self.kind} gate voltage {vgs} V is outside the swept "
                             f"{low:g} to {high:g} V")
        if np.any(np.abs(vds) > self.model.drain_max + SWEEP_TOLERANCE):
            raise ModelError(f"{self.kind} drain voltage {vds} V is beyond the swept "
                             f"{self.model.drain_max:g} V")
        if np.any((vsb < -BODY_FORWARD) | (vsb > self.model.body_max + SWEEP_TOLERANCE)):
            raise ModelError(f"{self.kind} source-body voltage {vsb} V is outside the swept "
                             f"0 to {self.model.body_max:g} V")

    def log_current_square(self, vgs, vds, vsb):
        """ln of the current per square for vds >= 0, blended over the fits."""
        total = 0.0
        for fit, weight in self.parts:
            total = total + weight * ekv.log_current_square(fit.coefficients, fit.weights,
                                                            vgs, vds, vsb, self.ut)
        return total

    def current(self, vgs, vds, vsb=0.0):
        """Drain current magnitude of all fingers; the terminals swap for vds < 0.

        Voltages are source referred magnitudes, so a pfet takes VSG, VSD and VBS."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
        self.check_bias(vgs, vds, vsb)
        forward = vds >= 0
        gate = np.where(forward, vgs, vgs - vds)
        body = np.where(forward, vsb, vsb + vds)
        self.check_bias(gate, vds, body)
        value = self.ratio * np.exp(self.log_current_square(gate, np.abs(vds), np.maximum(body, 0.0)))
        value = np.where(forward, value, -value)
        return float(value) if value.ndim == 0 else value

    def weak_log_current(self, vgs, vds, vsb=0.0):
        """ln of the drain current on the weak-inversion law, forward and reverse.

        The shape terms are left out, so the law stays exponential however far
        the device is driven; a diode takes vds equal to vgs."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
        self.check_bias(vgs, vds, vsb)
        if np.any(vds <= 0.0):
            raise ModelError(f"{self.kind} weak-inversion law needs a positive drain voltage")
        total = 0.0
        for fit, weight in self.parts:
            log_is, slope, threshold = ekv.bias_parameters(fit.coefficients, vds, vsb)
            total = total + weight * (log_is + (vgs - threshold) / (slope * self.ut))
        value = math.log(self.ratio) + total + np.log(-np.expm1(-vds / self.ut))
        return float(value) if np.ndim(value) == 0 else value

    def parameters(self, vds, vsb=0.0):
        """Specific current per square, slope factor and threshold at a bias."""
        log_is = slope = threshold = 0.0
        for fit, weight in self.parts:
            values = ekv.bias_parameters(fit.coefficients, vds, vsb)
            log_is += weight * float(values[0])
            slope += weight * float(values[1])
            threshold += weight * float(values[2])
        return math.exp(log_is), slope, threshold

    def gate_voltage(self, current, vds=None, vsb=0.0):
        """Gate-source voltage for a drain current; vds None is a diode."""
        low, high = self.model.gate_range
        drain = (lambda vgs: vgs) if vds is None else (lambda vgs: vds)

        def error(vgs):
            return math.log(self.current(vgs, max(drain(vgs), 0.0), vsb)) - math.log(current)

        with np.errstate(divide="ignore"):
            if vds is None:
                low = max(low, 1e-4)
            if not error(low) < 0.0 < error(high):
                raise ModelError(f"{self.kind} cannot carry {current:.3g} A within the swept "
                                 f"gate range at {self.corner.name}")
            return brentq(error, low, high, xtol=1e-7)

    def inversion_level(self, vgs, vds, vsb=0.0):
        """Inversion coefficient from the model's gm/ID and its slope factor.

        The fit trades its specific current against its threshold across
        drain voltage, so IC is taken from the shape of the current instead."""
        slope = self.parameters(vds, vsb)[1]
        efficiency = self.transconductance(vgs, vds, vsb) * slope * self.ut / self.current(vgs, vds, vsb)
        return ekv.level_from_efficiency(efficiency)

    def transconductance(self, vgs, vds, vsb=0.0):
        step = DERIVATIVE_STEP
        return (self.current(vgs + step, vds, vsb) - self.current(vgs - step, vds, vsb)) / (2 * step)

    def output_conductance(self, vgs, vds, vsb=0.0):
        step = min(DERIVATIVE_STEP, self.model.drain_max - vds)
        return (self.current(vgs, vds + step, vsb) - self.current(vgs, vds - step, vsb)) / (2 * step)

    def off_current(self, vds):
        """Drain current at zero gate and body bias, junctions included."""
        drains = self.model.off_drains
        if not drains[0] <= vds <= drains[-1]:
            raise ModelError(f"off current is tabulated from {drains[0]:g} to {drains[-1]:g} V, "
                             f"not at {vds:g} V")
        total = 0.0
        for fit, weight in self.parts:
            per_width = np.log(np.asarray(fit.off_current) / fit.width)
            total += weight * float(np.interp(vds, drains, per_width))
        return self.fingers * self.width * math.exp(total)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_model(data, path):
    model = data.get("model")
    if not isinstance(model, dict):
        raise ModelError(f"device table {path} has no [model] table; run `dawnlog characterise`")
    expected = {"body": ekv.BODY_POTENTIAL, "drain_nodes": list(ekv.DRAIN_NODES),
                "shape_centres": list(ekv.SHAPE_CENTRES), "shape_widths": list(ekv.SHAPE_WIDTHS)}
    for key, value in expected.items():
        if not np.allclose(model.get(key, []), value):
            raise ModelError(f"device table {path} was made for another model ({key}); "
                             f"run `dawnlog characterise`")
    try:
        return Model(gate_range=tuple(model["gate_range"]), drain_max=float(model["drain_max"]),
                     body_max=float(model["body_max"]), off_drains=tuple(model["off_drains"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"device table {path} has a [model] that cannot be read: {error}") from None


def read_fit(row):
    unfit = str(row.get("unfit", ""))
    if unfit:
        coefficients = weights = None
    else:
        coefficients = np.array([row["log_is"], row["slope"], row["threshold"]], dtype=float)
        weights = np.array(row["shape"], dtype=float)
        if coefficients.shape != (3, ekv.TERM_COUNT):
            raise ValueError(f"coefficients of shape {coefficients.shape}")
        if weights.shape != (len(ekv.SHAPE_SETS) * len(ekv.SHAPE_CENTRES),):
            raise ValueError(f"shape weights of shape {weights.shape}")
    return Fit(kind=row["kind"], width=float(row["width"]), length=float(row["length"]),
               process=row["process"], temp=float(row["temp"]), coefficients=coefficients,
               weights=weights, off_current=tuple(float(value) for value in row["off_current"]),
               errors={key: float(row[key]) for key in row if key.endswith("_error")},
               refused=str(row.get("refused", "")), unfit=unfit)


def load(path):
    data = read_toml(path, "device table", ModelError, "; run `dawnlog characterise`")
    model = read_model(data, path)
    try:
        fits = [read_fit(row) for row in data.get("fit", [])]
        detectors = {}
        for row in data.get("detector", []):
            detectors[row["corner"]] = Detector(
                corner=row["corner"], width=float(row["width"]), length=float(row["length"]),
                photocurrent=tuple(row["photocurrent"]), load_current=tuple(row["load_current"]),
                well_drop=tuple(row["well_drop"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"device table {path} has a row that cannot be read: {error}") from None
    if not fits:
        raise ModelError(f"device table {path} holds no fit")
    return Table(fits=fits, detectors=detectors, model=model)
