# ============================================================================
# heldout.py  Device model against ngspice at unfitted points
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ekv, kit, models
from .kit import PREFIX, KitError, deck_header, read_toml, run_ngspice, thermal_voltage
from .models import ModelError

ROOT   = Path(__file__).resolve().parents[1]
POINTS = ROOT / "tests" / "cases" / "heldout_points.toml"
TABLE  = Path(__file__).parent / "data" / "devices.toml"

CORNERS = (
    kit.Corner("tt",      "tt", 1.8,  27),
    kit.Corner("ss_cold", "ss", 1.62, -40),
    kit.Corner("ff_hot",  "ff", 1.98, 85),
    kit.Corner("sf",      "sf", 1.8,  27),
    kit.Corner("fs",      "fs", 1.8,  27),
)

KINDS      = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
NUMBERS    = ("width", "length", "nf", "vgs", "vds", "vsb")
SLOPE_STEP = 0.02                        # V of gate step for the local slope
TOLERANCE  = 0.15                        # of the simulated current


class HeldoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    id:     str
    kind:   str
    width:  float                        # um, one finger
    length: float                        # um
    nf:     int
    vgs:    float                        # V, magnitudes, VSG for a pfet
    vds:    float
    vsb:    float


def read_point(entry, path):
    if not isinstance(entry, dict):
        raise HeldoutError(f"points file {path} has a point that is not a table: {entry!r}")
    name = entry.get("id")
    if not isinstance(name, str) or not name.isidentifier():
        raise HeldoutError(f"points file {path} has a point without a plain id: {entry!r}")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise HeldoutError(f"points file {path}: point {name} has unknown kind {kind!r}; "
                           f"known kinds are {', '.join(KINDS)}")
    unknown = sorted(set(entry) - {"id", "kind", *NUMBERS})
    if unknown:
        raise HeldoutError(f"points file {path}: point {name} has unknown keys "
                           f"{', '.join(unknown)}")
    values = {}
    for key in NUMBERS:
        if key not in entry:
            raise HeldoutError(f"points file {path}: point {name} has no {key}")
        value = entry[key]
        # Booleans refused first, as Python counts them as ints
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise HeldoutError(f"points file {path}: point {name} has {key} = {value!r}, "
                               f"not a number")
        values[key] = float(value)
    if values["nf"] < 1 or values["nf"] != int(values["nf"]):
        raise HeldoutError(f"points file {path}: point {name} needs a whole nf of at least 1")
    if values["width"] <= 0.0 or values["length"] <= 0.0:
        raise HeldoutError(f"points file {path}: point {name} needs a positive width and length")
    if values["vds"] <= 0.0 or values["vsb"] < 0.0:
        raise HeldoutError(f"points file {path}: point {name} needs vds above zero and vsb "
                           f"not below, both magnitudes")
    values["nf"] = int(values["nf"])
    return Point(id=name, kind=kind, **values)


def read_points(path=POINTS):
    """The held-out points of a file, in file order."""
    path = Path(path)
    data = read_toml(path, "points file", HeldoutError)
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise HeldoutError(f"points file {path} lists no [[point]]")
    points = [read_point(entry, path) for entry in entries]
    seen = set()
    for point in points:
        if point.id in seen:
            raise HeldoutError(f"points file {path} repeats point {point.id}")
        seen.add(point.id)
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def instances(point):
    """The point and its gate step, each a tag and a gate voltage."""
    return ((point.id, point.vgs), (f"{point.id}_step", point.vgs + SLOPE_STEP))


def deck(corner, points):
    """Every point as its own instance with its own four sources, source at ground.

    A pfet takes the negated gate and drain and a positive body, so that its
    VSG, VSD and VBS are the magnitudes of the point."""
    lines = [f"* dawnlog heldout {corner.name} {corner.process} {corner.temp:g} C",
             deck_header(corner)]
    prints = []
    for point in points:
        sign = -1.0 if point.kind.startswith("pfet") else 1.0
        for tag, gate in instances(point):
            lines += [f"vg_{tag} g_{tag} 0 {sign * gate:g}",
                      f"vd_{tag} d_{tag} 0 {sign * point.vds:g}",
                      f"vs_{tag} s_{tag} 0 0",
                      f"vb_{tag} b_{tag} 0 {-sign * point.vsb:g}",
                      f"x_{tag} d_{tag} g_{tag} s_{tag} b_{tag} {PREFIX}{point.kind} "
                      f"w={point.width * point.nf:g} l={point.length:g} nf={point.nf}"]
            prints.append(f"echo {tag} = $&i(vd_{tag})")
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_current(point, value):
    """Drain current in the channel's direction; an nfet draws it from its drain source."""
    return -value if point.kind == "nfet_01v8" else value


def simulate(corner, points, folder):
    """Simulated currents of every point and its gate step, in A."""
    figures = run_ngspice(deck(corner, points), Path(folder) / corner.name, "heldout")
    currents, problems = {}, []
    for point in points:
        for tag, _ in instances(point):
            value = figures.get(tag)
            if value is None:
                problems.append(f"{tag} printed no current")
                continue
            current = channel_current(point, value)
            if not (math.isfinite(current) and current > 0.0):
                problems.append(f"{tag} has current {value!r} A")
                continue
            currents[tag] = current
        step = f"{point.id}_step"
        if point.id in currents and step in currents and not currents[step] > currents[point.id]:
            problems.append(f"{point.id} does not rise over the {SLOPE_STEP * 1000:g} mV gate step")
    if problems:
        raise HeldoutError(f"held-out run at {corner.name} in {Path(folder) / corner.name}: "
                           + "; ".join(problems))
    return currents


# ----------------------------------------------------------------------------
# Model and comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    current:     float                   # A
    step:        float                   # A at the gate step
    inversion:   float                   # forward IC
    own_fingers: bool = False            # fitted at its own finger count


def predict(table, corner, point):
    try:
        device = table.device(point.kind, point.width, point.length, corner, point.nf)
        current = device.current(point.vgs, point.vds, point.vsb)
        step = device.current(point.vgs + SLOPE_STEP, point.vds, point.vsb)
        _, slope_factor, threshold = device.parameters(point.vds, point.vsb)
    except ModelError as error:
        raise ModelError(f"point {point.id} at {corner.name}: {error}") from None
    inversion = float(ekv.interpolation((point.vgs - threshold)
                                        / (slope_factor * thermal_voltage(corner.temp))))
    return Prediction(current=current, step=step, inversion=inversion,
                      own_fingers=device.own_fingers)


def slope(low, high):
    """Gate swing per decade in mV over the gate step."""
    decades = math.log10(high / low)
    return 1000.0 * SLOPE_STEP / decades if decades > 0.0 else math.inf


@dataclass(frozen=True)
class Row:
    corner:         str
    point:          Point
    predicted:      Prediction
    simulated:      float                # A
    simulated_step: float                # A at the gate step

    @property
    def case(self):
        return f"{self.corner}-{self.point.id}"

    @property
    def region(self):
        return ekv.region(self.predicted.inversion)

    @property
    def ratio(self):
        return self.predicted.current / self.simulated

    @property
    def within(self):
        return abs(self.ratio - 1.0) <= TOLERANCE

    @property
    def slope_error(self):
        """Predicted less simulated swing, mV per decade."""
        return (slope(self.predicted.current, self.predicted.step)
                - slope(self.simulated, self.simulated_step))


def compare(table, corner, points, folder):
    """Rows of one corner; the model is asked before ngspice runs."""
    predictions = [predict(table, corner, point) for point in points]
    currents = simulate(corner, points, folder)
    return [Row(corner=corner.name, point=point, predicted=prediction,
                simulated=currents[point.id], simulated_step=currents[f"{point.id}_step"])
            for point, prediction in zip(points, predictions)]


def run(table, corners, points, folder, workers=3):
    """Rows of every corner, one ngspice run per corner in its own folder."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: compare(table, corner, points, folder), corners))
    return [row for rows in results for row in rows]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def worst(rows):
    return max(rows, key=lambda row: abs(row.ratio - 1.0))


def worst_slope(rows):
    return max(rows, key=lambda row: abs(row.slope_error))


def finger_lines(rows):
    """Every multi-finger point at every corner, and whether its finger count is fitted."""
    fingered = [row for row in rows if row.point.nf > 1]
    if not fingered:
        return []
    corners = list(dict.fromkeys(row.corner for row in rows))
    by_case = {row.case: row for row in fingered}
    lines = ["", "Multi-finger points, model over ngspice; f marks a fit at the finger count", "",
             f"{'point':<6} {'kind':<14} {'w/l um':>9} {'nf':>3}  "
             + "".join(f"{name:>9}" for name in corners)]
    for point in dict.fromkeys(row.point for row in fingered):
        cells = ""
        for name in corners:
            row = by_case.get(f"{name}-{point.id}")
            cells += (f"{'':>9}" if row is None else
                      f"{row.ratio:>8.3f}{'f' if row.predicted.own_fingers else ' '}")
        size = f"{point.width:g}/{point.length:g}"
        lines.append(f"{point.id:<6} {point.kind:<14} {size:>9} {point.nf:>3}  {cells}")
    return lines


def report(rows):
    """Worst figures per corner and region, then every point outside tolerance."""
    corners = list(dict.fromkeys(row.corner for row in rows))
    lines = ["Held-out points, model current over ngspice current",
             "",
             f"{'corner':<9} {'region':<9} {'points':>6}  {'worst ratio':>11}  {'point':<5}  "
             f"{'worst slope error':>17}  point"]
    for corner in corners:
        for name in ekv.REGIONS:
            inside = [row for row in rows if row.corner == corner and row.region == name]
            if not inside:
                lines.append(f"{corner:<9} {name:<9} {0:>6}  {'none':>11}")
                continue
            line = (f"{corner:<9} {name:<9} {len(inside):>6}  "
                    f"{worst(inside).ratio:>11.3f}  {worst(inside).point.id:<5}")
            if name == "weak":
                line += (f"  {worst_slope(inside).slope_error:>+10.1f} mV/dec"
                         f"  {worst_slope(inside).point.id}")
            lines.append(line)

    lines += finger_lines(rows)
    lines += ["", f"Points outside {TOLERANCE:.0%}", ""]
    misses = [row for row in rows if not row.within]
    for row in misses:
        lines.append(f"{row.case:<14} {row.region:<9} ratio {row.ratio:6.3f}  "
                     f"IC {row.predicted.inversion:<9.3g} ngspice {row.simulated:.3g} A")
    if not misses:
        lines.append("none")
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    names = [corner.name for corner in CORNERS]
    parser = argparse.ArgumentParser(prog="dawnlog heldout",
                                     description="Tests the device model at unfitted points.")
    parser.add_argument("--points", default=POINTS)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--corner", action="append", choices=names,
                        help="a corner to run, all when none is given")
    parser.add_argument("--folder", default="build/heldout")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in CORNERS if corner.name in (arguments.corner or names)]
    try:
        points = read_points(arguments.points)
        table = models.load(arguments.table)
        rows = run(table, corners, points, arguments.folder)
    except (HeldoutError, KitError, ModelError) as error:
        print(f"dawnlog heldout: {error}", file=sys.stderr)
        return 2
    text = report(rows)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    return 0 if all(row.within for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
