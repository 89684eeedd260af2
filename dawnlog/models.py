# ============================================================================
# models.py  Fitted device table and its lookups
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import ekv
from .kit import read_toml


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    kind:        str
    length:      float
    corner:      str
    bias:        str
    is_square:   float
    n:           float
    vt0:         float
    ioff_square: float = 0.0
    early:       float = 0.0


@dataclass
class Table:
    fits:      list
    detectors: dict

    def fit(self, kind, length, corner, bias="sat"):
        """Fit at a length, interpolated in log length between fitted lengths."""
        rows = sorted((row for row in self.fits
                       if row.kind == kind and row.corner == corner and row.bias == bias),
                      key=lambda row: row.length)
        if not rows:
            raise ModelError(f"the device table has no {bias} fit of {kind} at {corner}; "
                             f"run `dawnlog characterise`")
        if length <= rows[0].length:
            return _at_length(rows[0], length)
        if length >= rows[-1].length:
            return _at_length(rows[-1], length)
        for low, high in zip(rows, rows[1:]):
            if low.length <= length <= high.length:
                share = math.log(length / low.length) / math.log(high.length / low.length)
                blend = lambda a, b: a + share * (b - a)
                log_blend = lambda a, b: math.exp(blend(math.log(a), math.log(b)))
                return Fit(kind, length, corner, bias,
                           log_blend(low.is_square, high.is_square),
                           blend(low.n, high.n), blend(low.vt0, high.vt0),
                           log_blend(max(low.ioff_square, 1e-30), max(high.ioff_square, 1e-30)),
                           blend(low.early, high.early))
        raise ModelError(f"no fit brackets length {length} of {kind}")

    def detector(self, corner):
        if corner not in self.detectors:
            raise ModelError(f"the device table has no photodetector fit at {corner}; "
                             f"run `dawnlog characterise`")
        return self.detectors[corner]


def _at_length(row, length):
    return Fit(row.kind, length, row.corner, row.bias, row.is_square, row.n, row.vt0,
               row.ioff_square, row.early)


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
# Reading
# ----------------------------------------------------------------------------

def load(path):
    data = read_toml(path, "device table", ModelError, "; run `dawnlog characterise`")
    try:
        fits = [Fit(kind=row["kind"], length=float(row["length"]), corner=row["corner"],
                    bias=row["bias"], is_square=float(row["is_square"]), n=float(row["n"]),
                    vt0=float(row["vt0"]), ioff_square=float(row.get("ioff_square", 0.0)),
                    early=float(row.get("early", 0.0)))
                for row in data.get("fit", [])]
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
    return Table(fits=fits, detectors=detectors)


def current(fit, vgs, ut, ratio, vds=None):
    return float(ekv.drain_current(vgs, fit.is_square, fit.n, fit.vt0, ut, ratio, vds))
