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
RANGE_TOLERANCE = 1e-9                   # of a photocurrent, past the swept range still read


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
    fingers:      int = 1                # fitted as one device of this many fingers


@dataclass
class Model:
    gate_range:  tuple
    drain_max:   float
    body_max:    float
    off_drains:  tuple


# ----------------------------------------------------------------------------
# Photodetector
# ----------------------------------------------------------------------------

def detector_drop(photocurrent, dark_current, junction_current, junction_slope, ut):
    """Well drop at which the source-well junction carries the photocurrent and the dark current."""
    return junction_slope * ut * np.log1p((photocurrent + dark_current) / junction_current)


def detector_channel(drop, channel_current, channel_slope, channel_rolloff, ut):
    """Channel current from VPD to PDD at a well drop."""
    return channel_current * np.exp(drop / (channel_slope * ut) - channel_rolloff * drop ** 2)


@dataclass(frozen=True)
class Detector:
    """The photodetector at one corner, fitted to an ngspice sweep of its photocurrent.

    The source-well junction carries the photocurrent and the drain's dark
    current, I_ph + I_d = I_j (exp(V / (m_j UT)) - 1), and the channel adds
    I_ch = I_c exp(V / (m_c UT) - k_c V^2) at that well drop V."""
    corner:           str
    width:            float              # um
    length:           float              # um
    temp:             float              # C
    junction_current: float              # A, I_j
    junction_slope:   float              # m_j
    channel_current:  float              # A, I_c
    channel_slope:    float              # m_c at zero well drop
    channel_rolloff:  float              # 1/V2, k_c
    dark_current:     float              # A, I_d
    photocurrent:     tuple              # A, swept points of the fit, dark included
    well_drop:        tuple = ()         # V, ngspice at each swept point
    load_current:     tuple = ()         # A, ngspice at each swept point

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    @property
    def fitted_range(self):
        lit = [current for current in self.photocurrent if current > 0.0]
        return min(lit), max(lit)

    def check(self, photocurrent):
        low, high = self.fitted_range
        if not low * (1.0 - RANGE_TOLERANCE) <= photocurrent <= high * (1.0 + RANGE_TOLERANCE):
            raise ModelError(f"photocurrent {photocurrent:.3g} A at {self.corner} is outside the "
                             f"detector's fitted range of {low:.3g} to {high:.3g} A")

    def drop(self, photocurrent):
        """Well drop VPD - PDW for a photocurrent."""
        self.check(photocurrent)
        return float(detector_drop(photocurrent, self.dark_current, self.junction_current,
                                   self.junction_slope, self.ut))

    def channel(self, drop):
        return float(detector_channel(drop, self.channel_current, self.channel_slope,
                                      self.channel_rolloff, self.ut))

    def load(self, photocurrent):
        """Load current: photocurrent, dark current and channel current."""
        return photocurrent + self.dark_current + self.channel(self.drop(photocurrent))

    def unlit_load(self):
        """Load current at zero photocurrent, the dark current and the channel it opens."""
        drop = float(detector_drop(0.0, self.dark_current, self.junction_current,
                                   self.junction_slope, self.ut))
        return self.dark_current + self.channel(drop)

    def gain_exponent(self, photocurrent):
        """Local gain exponent d ln I_load / d ln I_ph.

        With the channel's local slope factor m_c and I_d and I_j small beside
        I_ph, this is (I_ph + I_ch m_j / m_c) / (I_ph + I_ch)."""
        drop = self.drop(photocurrent)
        channel = self.channel(drop)
        channel_slope = 1.0 / (self.ut * (1.0 / (self.channel_slope * self.ut)
                                          - 2.0 * self.channel_rolloff * drop))
        junction = photocurrent + self.dark_current + self.junction_current
        gain = 1.0 + channel * self.junction_slope / channel_slope / junction
        return photocurrent * gain / (photocurrent + self.dark_current + channel)

    def decade_exponent(self, low):
        """Gain exponent over the decade from low to 10 low."""
        return math.log10(self.load(10.0 * low) / self.load(low))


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


def finger_key(kind, width, length, fingers, process, temp):
    """Key of a multi-finger fit, sizes to the nanometre."""
    return (kind, round(width, 3), round(length, 3), int(fingers), process, float(temp))


class Table:

    def __init__(self, fits, detectors, model):
        self.model = model
        self.detectors = detectors
        self.grids = {}
        self.finger_fits = {}
        for fit in fits:
            if fit.fingers > 1:
                key = finger_key(fit.kind, fit.width, fit.length, fit.fingers, fit.process, fit.temp)
                if key in self.finger_fits:
                    raise ModelError(f"the device table holds two fits of {fit.kind} "
                                     f"{fit.width:g}/{fit.length:g} um nf {fit.fingers} at "
                                     f"{fit.process} {fit.temp:g} C")
                self.finger_fits[key] = fit
                continue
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

    def finger_fit(self, kind, width, length, fingers, corner):
        """The fit made at this finger count, or None."""
        return self.finger_fits.get(finger_key(kind, width, length, fingers, corner.process,
                                               corner.temp))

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
    """One size at one corner, blended from the fits around it in 1/L and 1/W.

    A multi-finger size fitted at its own finger count takes that fit alone,
    since at sf and fs the kit shifts a device by its total width. Any other
    multi-finger size is nf times one finger, and says so in own_fingers."""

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
        own = table.finger_fit(kind, width, length, fingers, corner) if fingers > 1 else None
        self.parts = []
        if own is not None:
            self.parts.append((own, 1.0))
        else:
            short, long, length_share = between(lengths, length)
            narrow, wide, width_share = between(widths, width)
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
        self.own_fingers = own is not None
        self.corner = corner
        self.model = table.model
        self.ut = thermal_voltage(corner.temp)

    @property
    def ratio(self):
        return self.fingers * self.width / self.length

    @property
    def refusals(self):
        """Screen refusals of the fitted sizes that this one is blended from."""
        return [f"{fit.width:g}/{fit.length:g} um"
                + (f" nf {fit.fingers}" if fit.fingers > 1 else "") + f": {fit.refused}"
                for fit, _ in self.parts if fit.refused]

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
            per_width = np.log(np.asarray(fit.off_current) / (fit.width * fit.fingers))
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
    fingers = row.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers = {fingers!r}, not a whole number of at least 1")
    return Fit(kind=row["kind"], width=float(row["width"]), length=float(row["length"]),
               process=row["process"], temp=float(row["temp"]), coefficients=coefficients,
               weights=weights, off_current=tuple(float(value) for value in row["off_current"]),
               errors={key: float(row[key]) for key in row if key.endswith("_error")},
               refused=str(row.get("refused", "")), unfit=unfit, fingers=fingers)


DETECTOR_POSITIVE = ("width", "length", "junction_current", "junction_slope", "channel_current",
                     "channel_slope")
DETECTOR_POINTS   = ("photocurrent", "well_drop", "load_current")


def read_detector(row):
    """One photodetector entry; a missing, unnumbered or unphysical value is a ValueError."""
    if not isinstance(row.get("corner"), str):
        raise ValueError("a photodetector entry names no corner")
    values = {}
    for key in DETECTOR_POSITIVE + ("temp", "channel_rolloff", "dark_current"):
        if key not in row:
            raise ValueError(f"the photodetector entry at {row['corner']} has no {key}")
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the photodetector entry at {row['corner']} has {key} = {value!r}")
        values[key] = float(value)
    for key in DETECTOR_POSITIVE:
        if values[key] <= 0.0:
            raise ValueError(f"the photodetector entry at {row['corner']} has {key} = {values[key]:g}, "
                             f"not positive")
    if values["dark_current"] < 0.0:
        raise ValueError(f"the photodetector entry at {row['corner']} has a negative dark current")
    points = {}
    for key in DETECTOR_POINTS:
        if key not in row:
            raise ValueError(f"the photodetector entry at {row['corner']} has no {key}")
        try:
            points[key] = np.asarray(row[key], dtype=float)
            readable = points[key].ndim == 1 and bool(np.all(np.isfinite(points[key])))
        except (TypeError, ValueError):
            readable = False
        if not readable:
            raise ValueError(f"the photodetector entry at {row['corner']} has a {key} that is not "
                             f"a list of numbers")
    photocurrent = points["photocurrent"]
    if any(len(points[key]) != len(photocurrent) for key in DETECTOR_POINTS):
        raise ValueError(f"the photodetector entry at {row['corner']} has lists of unequal length")
    if np.count_nonzero(photocurrent > 0.0) < 2 or np.any(photocurrent < 0.0) \
            or np.any(np.diff(photocurrent) <= 0.0):
        raise ValueError(f"the photodetector entry at {row['corner']} has photocurrents that are "
                         f"not rising from zero over two or more points")
    return Detector(corner=row["corner"], photocurrent=tuple(photocurrent),
                    well_drop=tuple(points["well_drop"]), load_current=tuple(points["load_current"]),
                    **values)


def load(path):
    data = read_toml(path, "device table", ModelError, "; run `dawnlog characterise`")
    model = read_model(data, path)
    try:
        fits = [read_fit(row) for row in data.get("fit", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"device table {path} has a row that cannot be read: {error}") from None
    detectors = {}
    for row in data.get("detector", []):
        try:
            detector = read_detector(row)
        except (AttributeError, TypeError, ValueError) as error:
            raise ModelError(f"device table {path}: {error}; run `dawnlog characterise`") from None
        if detector.corner in detectors:
            raise ModelError(f"device table {path} holds two photodetector entries at {detector.corner}")
        detectors[detector.corner] = detector
    if not fits:
        raise ModelError(f"device table {path} holds no fit")
    return Table(fits=fits, detectors=detectors, model=model)
