# ============================================================================
# mismatch.py  Threshold and capacitor mismatch fits of the kit's models
# ============================================================================

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .column import BUFFER_INPUT
from .kit import DEVICE_KINDS, PREFIX, KitError, deck_header, model_library, run_ngspice

TABLE = Path(__file__).parent / "data" / "mismatch.toml"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

KINDS  = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
SHORT  = (0.15, 0.25)
LONG   = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
LENGTHS = {
    "nfet_01v8":     SHORT + LONG,
    "pfet_01v8":     SHORT + LONG,
    "pfet_01v8_lvt": (0.35,) + LONG,
    "pfet_01v8_hvt": SHORT + LONG,
}
WIDTHS = (0.42, 1.0, 2.0, 5.0, 10.0, 20.0, 40.0)

# Total width, length and fingers, beside the single-finger grid points
FINGERED = ((10.0, 2.0, 5), (20.0, 2.0, 10), (40.0, 1.0, 8))

CAPACITOR       = "cap_mim_m3_1"
CAPACITOR_SIZES = ((2.0, 2.0), (3.0, 3.0), (5.0, 5.0), (6.9, 6.9), (10.0, 10.0),
                   (20.0, 20.0), (30.0, 30.0), (2.0, 30.0), (5.0, 20.0))

# The fpn row's corners
FIT_CORNERS = ("tt", "ss_cold", "ff_hot")

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

INSTANCES           = 400           # per transistor geometry and corner
CAPACITOR_INSTANCES = 2000          # per capacitor geometry and corner
RUN_INSTANCES       = 6000          # most transistors in one run, 3.5 to 4.5 GB
FIT_SEED            = 101           # first run's seed, one more for each later run
CAPACITOR_SEED      = 401
COMPARISON_SEED     = 4001          # the separate 40-instance run

# Drain current per square (A) of each level, nfet and pfet. The kit's
# specific current is about 0.1 to 0.5 uA per square, so the levels sit near
# inversion coefficients of 0.01, 0.1 to 0.5 and 10 to 20.
LEVELS    = ("weak", "moderate", "strong")
DENSITIES = {"weak": (1e-9, 0.5e-9), "moderate": (45e-9, 22e-9), "strong": (2e-6, 1e-6)}

# Gate-source voltage swept with the drain held in saturation. A diode-connected
# pfet_01v8_lvt sits at about 40 mV in weak inversion, where its own drain
# halves the gate voltage spread.
GATE_SWEEP    = (-0.7, 1.8, 0.01)   # V, start, stop and step
DRAIN_VOLTAGE = 0.9                 # V, magnitude

# ----------------------------------------------------------------------------
# Acceptance
# ----------------------------------------------------------------------------

# A share of the gate voltage spread that is not one draw moving both end
# levels would be a second random term, such as the current factor
UNSHARED_MAX = 0.02                 # of the strong-inversion spread
RESIDUAL_MAX = 4.0                  # standard errors of a point's sample sigma

# Points that the law misses past RESIDUAL_MAX, left out of their fit and
# kept in the table with their residual: (kind, width, length, fingers,
# corner, level) to the reason
LISTED_MISSES = {
    ("pfet_01v8_hvt", 5.0, 0.15, 1, "ff_hot", "strong"):
        "the kit's bin at 5/0.15 um gives 0.58 of the kit's threshold sigma in strong "
        "inversion at ff, where the other widths at 0.15 um give 0.79 to 0.86",
}

SIZE_SLACK = 1e-9                   # um, rounding of sizes read back from text


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    kind:    str
    width:   float          # um, all fingers
    length:  float          # um
    fingers: int = 1

    @property
    def polarity(self):
        return DEVICE_KINDS[self.kind]["polarity"]

    def name(self):
        return f"{self.kind} {self.width:g}/{self.length:g} nf={self.fingers}"


def sort_key(geometry):
    return (KINDS.index(geometry.kind), geometry.length, geometry.width, geometry.fingers)


def grid():
    points = []
    for kind in KINDS:
        for length in LENGTHS[kind]:
            points += [Geometry(kind, width, length) for width in WIDTHS]
        points += [Geometry(kind, width, length, fingers) for width, length, fingers in FINGERED]
    return points


# ----------------------------------------------------------------------------
# Block devices
# ----------------------------------------------------------------------------

DEVICE_LINE = re.compile(rf"\b{PREFIX}(\w+)\s+w=([\d.eE+-]+)\s+l=([\d.eE+-]+)(?:\s+nf=(\d+))?")


def block_devices(cells):
    """Every transistor geometry of the block's schematics, and its capacitor sizes."""
    paths = sorted(Path(cells).glob("*.spice"))
    if not paths:
        raise MismatchError(f"no schematic under {cells}")
    transistors, capacitors = set(), set()
    for path in paths:
        for line in path.read_text().splitlines():
            match = DEVICE_LINE.search(line)
            if not match or line.lstrip().startswith("*"):
                continue
            kind, width, length = match.group(1), float(match.group(2)), float(match.group(3))
            if kind == CAPACITOR:
                capacitors.add((width, length))
            elif kind in KINDS:
                transistors.add(Geometry(kind, width, length, int(match.group(4) or 1)))
            else:
                raise MismatchError(f"{path.name} uses {kind}, which the mismatch fit "
                                    "does not cover")
    return sorted(transistors, key=sort_key), sorted(capacitors)


def fit_geometries(cells):
    block, capacitors = block_devices(cells)
    points = sorted(set(grid()) | set(block), key=sort_key)
    return points, sorted(set(CAPACITOR_SIZES) | set(capacitors))


def chunks(points, count, limit=RUN_INSTANCES):
    """Geometries split into runs of at most limit instances, kinds kept apart."""
    per_run = max(1, limit // count)
    runs = []
    for kind in KINDS:
        ofkind = [point for point in points if point.kind == kind]
        runs += [ofkind[start:start + per_run] for start in range(0, len(ofkind), per_run)]
    return runs


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def mismatch_header(corner, seed):
    """The kit's models with its per-instance mismatch on, seeded as sign-off seeds."""
    return (deck_header(corner)
            + ".param MC_MM_SWITCH=1\n"
            + f".option seed={int(seed)}\n")


def passive_lines(corner):
    """The corner's capacitor parameters, which the model section alone leaves typical."""
    if corner.cap == "typical":
        return ""
    path = model_library().parent / "continuous" / f"parameters_cap_{corner.cap}.spice"
    if not path.is_file():
        raise KitError(f"no capacitor parameters for {corner.cap} at {path}")
    return f".include {path}\n"


def density(polarity, level):
    return DENSITIES[level][0 if polarity == "n" else 1]


def sweep_points():
    start, stop, step = GATE_SWEEP
    return start + step * np.arange(round((stop - start) / step) + 1)


def level_deck(corner, seed, points, count):
    """count instances of each geometry, source and well grounded, drain held, gate swept.

    Every node is held by a source, so each sweep point solves at once. A
    deck that fed each instance its current and solved for the gate left some
    bins on roots hundreds of volts away. The gate voltage at each level's
    current is read back from the swept currents."""
    sign = 1 if points[0].polarity == "n" else -1
    if any(point.polarity != points[0].polarity for point in points):
        raise MismatchError("one mismatch run holds devices of one polarity")
    start, stop, step = GATE_SWEEP
    lines = [f"* mismatch gate sweep at {corner.name}, seed {seed}",
             mismatch_header(corner, seed).rstrip(),
             "vgate gate 0 0"]
    for index, point in enumerate(points):
        for instance in range(count):
            name = f"{index}_{instance}"
            lines += [f"vd{name} d{name} 0 {sign * DRAIN_VOLTAGE:g}",
                      f"x{name} d{name} gate 0 0 {PREFIX}{point.kind} "
                      f"w={point.width:g} l={point.length:g} nf={point.fingers}"]
    lines += [".control", "set filetype=binary",
              f"dc vgate {sign * start:g} {sign * stop:g} {sign * step:g}",
              "write levels.raw",
              f"echo sweep_points = {len(sweep_points())}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_deck(corner, seed, sizes, count):
    lines = [f"* mismatch capacitors at {corner.name}, seed {seed}",
             mismatch_header(corner, seed).rstrip()]
    text = passive_lines(corner)
    if text:
        lines.append(text.rstrip())
    lines.append("rtie top 0 1")
    for index, (width, length) in enumerate(sizes):
        lines += [f"xc{index}_{instance} top 0 {PREFIX}{CAPACITOR} w={width:g} l={length:g}"
                  for instance in range(count)]
    lines += [".control", "op"]
    lines += [f"echo c{index}_{instance} = $&@c.xc{index}_{instance}.c1[capacitance]"
              for index in range(len(sizes)) for instance in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary raw file of real values by name, one value per point."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    try:
        if marker < 0:
            raise ValueError("no binary section")
        lines = data[:marker].decode("ascii").splitlines()
        header = dict(line.split(":", 1) for line in lines[:lines.index("Variables:")])
        if header.get("Flags", "").strip() != "real":
            raise ValueError(f"flags {header.get('Flags', '').strip()!r}, not real")
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
        table = values.reshape(points, count)
    except (KeyError, ValueError, IndexError, UnicodeDecodeError) as error:
        raise KitError(f"{path} cannot be read: {error}") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def block_values(values, template, index, count, where):
    found = []
    for instance in range(count):
        name = template.format(index=index, instance=instance)
        if name not in values:
            raise KitError(f"{where} holds no {name}")
        found.append(values[name])
    return np.array(found)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def relative_error(count):
    """Relative standard error of a sample sigma from count normal samples."""
    if count < 3:
        raise MismatchError(f"{count} samples give no sigma")
    return 1.0 / math.sqrt(2.0 * (count - 1))


def ranks(values):
    order = np.argsort(values, kind="stable")
    result = np.empty(len(values))
    result[order] = np.arange(len(values))
    return result


def unshared_share(strong, weak):
    """Share of the spread that one draw moving both levels does not explain.

    Rank correlation, since each level's gate voltage is a monotonic but not
    a linear function of the draw at large spreads."""
    correlation = float(np.corrcoef(ranks(strong), ranks(weak))[0, 1])
    return math.sqrt(max(0.0, 1.0 - correlation ** 2))


def level_gates(gate, current, target):
    """Gate voltage of each instance at the target current, and what refuses any.

    gate holds the swept gate-source voltages, current the magnitudes by
    instance and point. The gate voltage is a cubic in ln I through the four
    points around the crossing, within a microvolt of a sweep four times finer."""
    above = current >= target
    crossing = np.argmax(above, axis=1)
    reached = above.any(axis=1) & ~above[:, 0]
    inner = (crossing >= 2) & (crossing <= current.shape[1] - 2)
    if not (reached & inner).all():
        return None, (f"{int((~(reached & inner)).sum())} instances need a gate voltage outside "
                      f"the swept {gate[0]:g} to {gate[-1]:g} V")
    rows = np.arange(len(current))[:, None]
    columns = crossing[:, None] + np.arange(-2, 2)[None, :]
    level = np.log(current[rows, columns]) - math.log(target)
    if not (np.diff(level, axis=1) > 0).all():
        falling = int((np.diff(level, axis=1) <= 0).any(axis=1).sum())
        return None, f"{falling} instances do not raise their current with the gate there"
    voltages = gate[columns]
    result = np.zeros(len(current))
    for k in range(4):
        weight = np.ones(len(current))
        for other in range(4):
            if other != k:
                weight *= -level[:, other] / (level[:, k] - level[:, other])
        result += weight * voltages[:, k]
    return result, ""


def level_point(point, gates):
    """Sigmas of one geometry from its gate voltages at each level."""
    sigmas = {level: float(np.std(gates[level], ddof=1)) for level in LEVELS}
    if not all(value > 0 for value in sigmas.values()):
        raise MismatchError(f"{point.name()} shows no spread; is the kit's mismatch switched on?")
    entry = {"kind": point.kind, "width": point.width, "length": point.length,
             "fingers": point.fingers, "instances": len(gates["weak"]),
             "unshared": unshared_share(gates["strong"], gates["weak"])}
    entry.update({f"{level}_sigma": value for level, value in sigmas.items()})
    return entry


def check_shared(points):
    """Refuses a geometry whose end levels are not moved by one draw."""
    refused = [f"{describe(point)} at {point['corner']}: {point['unshared']:.3g}"
               for point in points if not point["unshared"] <= UNSHARED_MAX]
    if refused:
        raise MismatchError("the two levels' gate voltages are not moved by one draw, so the "
                            "kit varies a second term such as the current factor, which the "
                            f"law does not carry (limit {UNSHARED_MAX:g}):\n  "
                            + "\n  ".join(refused))


def describe(point):
    if "kind" in point:
        return f"{point['kind']} {point['width']:g}/{point['length']:g} nf={point['fingers']}"
    return f"{CAPACITOR} {point['width']:g}x{point['length']:g}"


# ----------------------------------------------------------------------------
# Laws
# ----------------------------------------------------------------------------

def threshold_law(values, width, length):
    """A / sqrt(W L) times (1 + a/L)(1 + b/W)(1 + c/(W L)), the kit's nfet form."""
    coefficient, length_term, width_term, area_term = values
    area = width * length
    return (coefficient / np.sqrt(area) * (1 + length_term / length)
            * (1 + width_term / width) * (1 + area_term / area))


def listed(point, level):
    return (point["kind"], point["width"], point["length"], point["fingers"], point["corner"],
            level) in LISTED_MISSES


def fit_threshold(kind, corner, level, points):
    """One law over a kind's points, weighted by each point's standard error.

    A listed miss is left out of the fit and given its residual beside it."""
    every = points
    points = [point for point in every if not listed(point, level)]
    key = f"{level}_sigma"
    width  = np.array([point["width"] for point in points])
    length = np.array([point["length"] for point in points])
    sigma  = np.array([point[key] for point in points])
    error  = np.array([relative_error(point["instances"]) for point in points])
    what = f"{kind} {level} law at {corner}"
    if len(points) < 8:
        raise MismatchError(f"{what} has {len(points)} points, too few for its four terms")
    if not np.all(np.isfinite(sigma)) or np.any(sigma <= 0):
        raise MismatchError(f"{what} has a sigma that is not a positive number")

    # Each factor stays positive over the points
    start = [float(np.median(sigma * np.sqrt(width * length))), 0.0, 0.0, 0.0]
    lower = [1e-9, -0.9 * length.min(), -0.9 * width.min(), -0.9 * (width * length).min()]
    upper = [1.0, 100.0, 100.0, 100.0]
    solution = least_squares(
        lambda values: np.log(sigma / threshold_law(values, width, length)) / error,
        start, bounds=(lower, upper), x_scale=[start[0], 0.1, 0.1, 0.1])
    residual = np.log(sigma / threshold_law(solution.x, width, length))
    for point in every:
        ratio = math.log(point[key] / float(threshold_law(solution.x, point["width"],
                                                            point["length"])))
        point[f"{level}_residual"] = ratio
        point[f"{level}_score"] = ratio / relative_error(point["instances"])
    check_residuals(what, points, level)
    stale = [describe(point) for point in every if listed(point, level)
             and abs(point[f"{level}_score"]) <= RESIDUAL_MAX]
    if stale:
        raise MismatchError(f"the {what} now meets its listed misses {', '.join(stale)}; "
                            "take them off the list")
    return {"kind": kind, "corner": corner, "level": level,
            "coefficient": float(solution.x[0]), "length_term": float(solution.x[1]),
            "width_term": float(solution.x[2]), "area_term": float(solution.x[3]),
            "width_range": [float(width.min()), float(width.max())],
            "length_range": [float(length.min()), float(length.max())],
            "fingers_range": [min(point["fingers"] for point in points),
                              max(point["fingers"] for point in points)],
            "worst_score": float(np.max(np.abs(residual / error)))}


def check_residuals(what, points, level=None):
    key = f"{level}_" if level else ""
    refused = [f"{describe(point)}: {point[key + 'residual'] * 100:+.1f} % "
               f"({point[key + 'score']:+.2f} standard errors)"
               for point in points if not abs(point[key + "score"]) <= RESIDUAL_MAX]
    if refused:
        raise MismatchError(f"the {what} misses points by more than {RESIDUAL_MAX:g} standard "
                            "errors of their sample sigma:\n  " + "\n  ".join(refused))


def capacitor_law(values, width, length):
    coefficient, edge = values
    return coefficient / np.sqrt((width + edge) * (length + edge))


def fit_capacitor(corner, points):
    """Edge from the mean capacitances, C = Ca (W + d)(L + d), then the relative sigma law."""
    width  = np.array([point["width"] for point in points])
    length = np.array([point["length"] for point in points])
    mean   = np.array([point["mean"] for point in points])
    sigma  = np.array([point["sigma"] for point in points])
    error  = np.array([relative_error(point["instances"]) for point in points])
    what = f"capacitor law at {corner}"
    if len(points) < 3:
        raise MismatchError(f"{what} has {len(points)} points, too few for its edge")
    if not (np.all(np.isfinite(sigma)) and np.all(np.isfinite(mean))
            and np.all(sigma > 0) and np.all(mean > 0)):
        raise MismatchError(f"{what} has a sigma or a mean that is not a positive number")

    area = least_squares(
        lambda values: np.log(mean / (values[0] * 1e-15 * (width + values[1])
                                      * (length + values[1]))),
        [2.0, 0.0], bounds=([0.1, -0.5 * width.min()], [20.0, width.min()]))
    unit, edge = area.x[0] * 1e-15, float(area.x[1])
    weights = 1.0 / error ** 2
    effective = np.sqrt((width + edge) * (length + edge))
    coefficient = float(np.exp(np.sum(weights * np.log(sigma * effective)) / np.sum(weights)))
    residual = np.log(sigma / capacitor_law((coefficient, edge), width, length))
    for point, ratio, spread in zip(points, residual, error):
        point.update({"residual": float(ratio), "score": float(ratio / spread)})
    check_residuals(what, points)
    return {"corner": corner, "coefficient": coefficient, "edge": edge,
            "unit_capacitance": float(unit), "area_residual": float(np.max(np.abs(area.fun))),
            "width_range": [float(width.min()), float(width.max())],
            "length_range": [float(length.min()), float(length.max())],
            "worst_score": float(np.max(np.abs(residual / error)))}


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

DONE = "levels.done"


def run_levels(job, reuse=False):
    """One run's level sigmas; with reuse, a finished run of the same deck is read again."""
    corner, seed, points, count, folder = job
    folder = Path(folder)
    deck = level_deck(corner, seed, points, count)
    finished = (folder / DONE).is_file() and (folder / "levels.sp").is_file()
    if not (reuse and finished and (folder / "levels.sp").read_text() == deck):
        (folder / DONE).unlink(missing_ok=True)
        figures = run_ngspice(deck, folder, "levels")
        if figures.get("sweep_points") != len(sweep_points()):
            raise KitError(f"mismatch run in {folder} did not reach the end of its sweep")
        (folder / DONE).write_text("")
    return measure_levels(corner, seed, points, count, folder)


def measure_levels(corner, seed, points, count, folder):
    """Level sigmas of each geometry of one run; a geometry that misses a level is refused."""
    where = f"{folder}/levels.raw"
    vectors = read_raw(Path(folder) / "levels.raw")
    sign = 1 if points[0].polarity == "n" else -1
    swept = vectors.get("v(v-sweep)")
    gate = sweep_points()
    if swept is None or len(swept) != len(gate) or not np.allclose(sign * swept, gate,
                                                                    atol=1e-9):
        raise KitError(f"{where} does not hold the {len(gate)} points of the gate sweep")
    measured, refused = [], []
    for index, point in enumerate(points):
        current = np.abs(block_values(vectors, "i(vd{index}_{instance})", index, count, where))
        gates, reasons = {}, []
        for level in LEVELS:
            target = density(point.polarity, level) * point.width / point.length
            gates[level], reason = level_gates(gate, current, target)
            if reason:
                reasons.append(f"{level} level: {reason}")
        if reasons:
            refused.append({"kind": point.kind, "width": point.width, "length": point.length,
                            "fingers": point.fingers, "corner": corner.name,
                            "reason": "; ".join(reasons)})
            continue
        entry = level_point(point, gates)
        entry.update({"corner": corner.name, "seed": seed})
        measured.append(entry)
    return measured, refused


def run_capacitors(job):
    corner, seed, sizes, count, folder = job
    figures = run_ngspice(capacitor_deck(corner, seed, sizes, count), folder, "capacitors")
    points = []
    for index, (width, length) in enumerate(sizes):
        values = block_values(figures, "c{index}_{instance}", index, count,
                              f"capacitor run in {folder}")
        mean = float(np.mean(values))
        points.append({"corner": corner.name, "width": width, "length": length,
                       "instances": count, "seed": seed, "mean": mean,
                       "sigma": float(np.std(values, ddof=1)) / mean})
    return points


def pick_corners(corners, names=FIT_CORNERS):
    found = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"the limits name no corner {', '.join(missing)}")
    return [found[name] for name in names]


def characterise(corners, cells, folder, table=TABLE, workers=2, sources=(), reuse=False):
    """Fits each kind's law at each fpn corner and level, and the capacitor's; writes the table.

    Every corner runs the same decks with the same seeds, so an instance draws
    the same number at each corner. With reuse, runs of unchanged decks that
    finished before are read instead of run, so that a changed fit costs no
    simulation."""
    folder = Path(folder)
    chosen = pick_corners(corners)
    points, sizes = fit_geometries(cells)
    runs = chunks(points, INSTANCES)
    jobs = [(corner, FIT_SEED + index, run, INSTANCES, folder / f"{corner.name}_{index}")
            for corner in chosen for index, run in enumerate(runs)]
    capacitor_jobs = [(corner, CAPACITOR_SEED, sizes, CAPACITOR_INSTANCES,
                       folder / f"{corner.name}_capacitors") for corner in chosen]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        capacitor_runs = [pool.submit(run_capacitors, job) for job in capacitor_jobs]
        results = list(pool.map(lambda job: run_levels(job, reuse), jobs))
        capacitor_points = [point for run in capacitor_runs for point in run.result()]
    measured = [point for found, _ in results for point in found]
    refused = [point for _, lost in results for point in lost]

    check_shared(measured)
    laws = []
    for corner in chosen:
        for kind in KINDS:
            group = [point for point in measured
                     if point["kind"] == kind and point["corner"] == corner.name]
            laws += [fit_threshold(kind, corner.name, level, group) for level in LEVELS]
    capacitors = [fit_capacitor(corner.name, [point for point in capacitor_points
                                              if point["corner"] == corner.name])
                  for corner in chosen]
    run = {"corners": [corner.name for corner in chosen], "instances": INSTANCES,
           "capacitor_instances": CAPACITOR_INSTANCES,
           "seeds": [FIT_SEED + index for index in range(len(runs))],
           "capacitor_seed": CAPACITOR_SEED}
    Path(table).write_text(table_text(run, laws, measured, capacitors, capacitor_points,
                                      sources, refused))
    return load(table)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number_list(values, digits=5):
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


def quoted_list(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def table_text(run, laws, points, capacitors, capacitor_points, sources=(), refused=()):
    origin = f" of {', '.join(sources)}" if sources else ""
    lines = ["# " + "=" * 76,
             "# mismatch.toml  Threshold and capacitor mismatch fits of the SKY130 models",
             "# " + "=" * 76,
             "# Generated by `dawnlog characterise` from ngspice mismatch runs at the fpn",
             f"# corners{origin}; do not edit. Sigmas are of one device: gate voltage in V at",
             "# a held drain, capacitance relative. Sizes in um, widths of all fingers;",
             "# residuals are ln(measured / law), scores in standard errors.",
             "",
             "[run]",
             f'corners             = {quoted_list(run["corners"])}',
             f'levels              = {quoted_list(LEVELS)}',
             f'instances           = {run["instances"]}',
             f'capacitor_instances = {run["capacitor_instances"]}',
             f'seeds               = {number_list(run["seeds"])}',
             f'capacitor_seed      = {run["capacitor_seed"]}',
             f'nfet_density        = {number_list([density("n", level) for level in LEVELS])}',
             f'pfet_density        = {number_list([density("p", level) for level in LEVELS])}',
             f'gate_sweep          = {number_list(GATE_SWEEP)}',
             f'drain_voltage       = {DRAIN_VOLTAGE:g}',
             f'residual_max        = {RESIDUAL_MAX:g}',
             f'unshared_max        = {UNSHARED_MAX:g}',
             ""]
    for law in laws:
        lines += ["[[law]]",
                  f'kind          = "{law["kind"]}"',
                  f'corner        = "{law["corner"]}"',
                  f'level         = "{law["level"]}"',
                  f'coefficient   = {law["coefficient"]:.5g}',
                  f'length_term   = {law["length_term"]:.5g}',
                  f'width_term    = {law["width_term"]:.5g}',
                  f'area_term     = {law["area_term"]:.5g}',
                  f'width_range   = {number_list(law["width_range"])}',
                  f'length_range  = {number_list(law["length_range"])}',
                  f'fingers_range = {number_list(law["fingers_range"])}',
                  f'worst_score   = {law["worst_score"]:.3g}',
                  ""]
    for law in capacitors:
        lines += ["[[capacitor]]",
                  f'corner           = "{law["corner"]}"',
                  f'coefficient      = {law["coefficient"]:.5g}',
                  f'edge             = {law["edge"]:.5g}',
                  f'unit_capacitance = {law["unit_capacitance"]:.5g}',
                  f'area_residual    = {law["area_residual"]:.3g}',
                  f'width_range      = {number_list(law["width_range"])}',
                  f'length_range     = {number_list(law["length_range"])}',
                  f'worst_score      = {law["worst_score"]:.3g}',
                  ""]
    groups = {}
    for point in points:
        groups.setdefault((point["kind"], point["corner"]), []).append(point)
    for (kind, corner), group in groups.items():
        lines += ["[[points]]",
                  f'kind              = "{kind}"',
                  f'corner            = "{corner}"',
                  f'instances         = {group[0]["instances"]}']
        keys = [("width", 5), ("length", 5), ("fingers", 3), ("seed", 4), ("unshared", 3)]
        keys += [(f"{level}_{name}", digits) for name, digits in
                 (("sigma", 5), ("residual", 3), ("score", 3)) for level in LEVELS]
        for key, digits in keys:
            lines.append(f"{key:<17} = {number_list([point[key] for point in group], digits)}")
        lines.append("")
    for corner in run["corners"]:
        group = [point for point in capacitor_points if point["corner"] == corner]
        if not group:
            continue
        lines += ["[[capacitor_points]]",
                  f'corner    = "{corner}"',
                  f'instances = {group[0]["instances"]}']
        for key, digits in (("width", 5), ("length", 5), ("mean", 6), ("sigma", 5),
                            ("residual", 3), ("score", 3)):
            lines.append(f"{key:<9} = {number_list([point[key] for point in group], digits)}")
        lines.append("")
    for (kind, width, length, fingers, corner, level), reason in LISTED_MISSES.items():
        lines += ["[[listed_miss]]",
                  f'kind    = "{kind}"',
                  f'width   = {width:g}',
                  f'length  = {length:g}',
                  f'fingers = {fingers}',
                  f'corner  = "{corner}"',
                  f'level   = "{level}"',
                  f'reason  = "{reason}"',
                  ""]
    for point in refused:
        lines += ["[[refused]]",
                  f'kind    = "{point["kind"]}"',
                  f'width   = {point["width"]:g}',
                  f'length  = {point["length"]:g}',
                  f'fingers = {point["fingers"]}',
                  f'corner  = "{point["corner"]}"',
                  f'reason  = "{point["reason"]}"',
                  ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Law:
    coefficient:   float        # V um
    length_term:   float        # um
    width_term:    float        # um
    area_term:     float        # um2
    width_range:   tuple
    length_range:  tuple
    fingers_range: tuple

    def sigma(self, width, length):
        return float(threshold_law((self.coefficient, self.length_term, self.width_term,
                                    self.area_term), width, length))


@dataclass(frozen=True)
class CapacitorLaw:
    coefficient:  float         # um, relative sigma times the effective side
    edge:         float         # um added to each drawn side
    width_range:  tuple
    length_range: tuple

    def sigma(self, width, length):
        return float(capacitor_law((self.coefficient, self.edge), width, length))


def inside(value, bounds):
    return bounds[0] - SIZE_SLACK <= value <= bounds[1] + SIZE_SLACK


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Mismatch:
    def __init__(self, laws, capacitors, corners, path, refused=()):
        self.laws = laws                # (kind, corner, level) -> Law
        self.capacitors = capacitors    # corner -> CapacitorLaw
        self.corners = corners
        self.path = path
        self.refused = list(refused)    # geometries left out, as text

    def chosen(self, corner, level):
        corners = self.corners if corner is None else (corner,)
        levels = LEVELS if level is None else (level,)
        unknown = [name for name in corners if name not in self.corners]
        if unknown:
            raise MismatchError(f"{self.path} has no fit at corner {unknown[0]!r}; "
                                f"it has {', '.join(self.corners)}")
        if any(name not in LEVELS for name in levels):
            raise MismatchError(f"level {level!r} is none of {', '.join(LEVELS)}")
        return corners, levels

    def threshold_sigma(self, kind, total_width, length, fingers=1, corner=None, level=None):
        """Gate voltage sigma (V) of one device at a fixed drain current.

        The greatest over the fitted levels, and over the fitted corners when
        no corner is named, since the kit's pfets move their gate by 0.8 to 1
        of their threshold draw depending on level and corner."""
        corners, levels = self.chosen(corner, level)
        if kind not in KINDS:
            raise MismatchError(f"{self.path} has no mismatch law for {kind!r}; "
                                f"it knows {', '.join(KINDS)}")
        laws = [self.laws[kind, name, step] for name in corners for step in levels]
        first = laws[0]
        if not (isinstance(fingers, int) and not isinstance(fingers, bool)
                and inside(fingers, first.fingers_range)):
            raise MismatchError(f"{kind} with {fingers!r} fingers is outside the fitted "
                                f"{first.fingers_range[0]:g} to {first.fingers_range[1]:g}")
        for law in laws:
            for what, value, bounds in (("total width", total_width, law.width_range),
                                        ("length", length, law.length_range)):
                if not (is_number(value) and inside(value, bounds)):
                    raise MismatchError(f"{kind} {what} {value!r} um is outside the fitted "
                                        f"{bounds[0]:g} to {bounds[1]:g} um")
        if total_width / fingers < DEVICE_KINDS[kind]["wmin"] - SIZE_SLACK:
            raise MismatchError(f"{kind} fingers of {total_width / fingers:g} um are narrower "
                                f"than the kit's {DEVICE_KINDS[kind]['wmin']:g} um")
        return max(law.sigma(total_width, length) for law in laws)

    def capacitor_sigma(self, width, length, corner=None):
        """Relative sigma of one MIM capacitor's value, the greatest over corners unless named."""
        corners, _ = self.chosen(corner, None)
        laws = [self.capacitors[name] for name in corners]
        for law in laws:
            for what, value, bounds in (("width", width, law.width_range),
                                        ("length", length, law.length_range)):
                if not (is_number(value) and inside(value, bounds)):
                    raise MismatchError(f"{CAPACITOR} {what} {value!r} um is outside the "
                                        f"fitted {bounds[0]:g} to {bounds[1]:g} um")
        return max(law.sigma(width, length) for law in laws)


def entry_number(entry, key, where, positive=False):
    value = entry.get(key)
    if not is_number(value) or (positive and not value > 0):
        raise MismatchError(f"{where} has no {'positive ' if positive else ''}number {key}")
    return float(value)


def entry_range(entry, key, where):
    value = entry.get(key)
    if (not isinstance(value, list) or len(value) != 2 or not all(map(is_number, value))
            or not 0 < value[0] <= value[1]):
        raise MismatchError(f"{where} has no {key} of two increasing positive numbers")
    return tuple(value)


def load(path=TABLE):
    """The committed mismatch table; a missing or garbled one raises MismatchError."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"mismatch table not found: {path}; run `dawnlog characterise`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"mismatch table {path} cannot be parsed: {error}") from None
    corners = data.get("run", {}).get("corners")
    if (not isinstance(corners, list) or not corners
            or not all(isinstance(name, str) for name in corners)):
        raise MismatchError(f"{path} has no [run] corners")

    laws = {}
    for entry in data.get("law", []):
        key = (entry.get("kind"), entry.get("corner"), entry.get("level"))
        where = f"{path} law {' '.join(map(str, key))}"
        if key[0] not in KINDS or key[1] not in corners or key[2] not in LEVELS:
            raise MismatchError(f"{where} names a kind, corner or level that the table lacks")
        if key in laws:
            raise MismatchError(f"{where} is given twice")
        laws[key] = Law(entry_number(entry, "coefficient", where, positive=True),
                        entry_number(entry, "length_term", where),
                        entry_number(entry, "width_term", where),
                        entry_number(entry, "area_term", where),
                        entry_range(entry, "width_range", where),
                        entry_range(entry, "length_range", where),
                        entry_range(entry, "fingers_range", where))
    missing = [" ".join(key) for key in ((kind, corner, level) for kind in KINDS
                                         for corner in corners for level in LEVELS)
               if key not in laws]
    if missing:
        raise MismatchError(f"{path} has no law for {', '.join(missing)}")

    capacitors = {}
    for entry in data.get("capacitor", []):
        corner = entry.get("corner")
        where = f"{path} capacitor at {corner}"
        if corner not in corners or corner in capacitors:
            raise MismatchError(f"{where} names a corner that the table lacks or repeats")
        capacitors[corner] = CapacitorLaw(entry_number(entry, "coefficient", where, positive=True),
                                          entry_number(entry, "edge", where),
                                          entry_range(entry, "width_range", where),
                                          entry_range(entry, "length_range", where))
    missing = [corner for corner in corners if corner not in capacitors]
    if missing:
        raise MismatchError(f"{path} has no capacitor law at {', '.join(missing)}")
    refused = []
    for entry in data.get("refused", []) + data.get("listed_miss", []):
        try:
            level = f" {entry['level']} level" if "level" in entry else ""
            refused.append(f"{entry['kind']} {entry['width']:g}/{entry['length']:g} "
                           f"nf={entry['fingers']} at {entry['corner']}{level}: {entry['reason']}")
        except (KeyError, TypeError, ValueError):
            raise MismatchError(f"{path} has a refused or listed entry that cannot be read: "
                                f"{entry!r}") from None
    return Mismatch(laws, capacitors, tuple(corners), path, refused)


# ----------------------------------------------------------------------------
# Comparison with a separate run
# ----------------------------------------------------------------------------

# MBUF as the column buffer, gate on X, drain at VSS, well on its source
COMPARISON = {"name": "MBUF", "kind": "pfet_01v8_lvt", "width": 4.0, "length": 2.5,
              "fingers": 1, "current": 1e-6, "gate": BUFFER_INPUT, "count": 40}


def comparison_deck(corner, seed, case):
    point = Geometry(case["kind"], case["width"], case["length"], case["fingers"])
    lines = [f"* {case['count']} followers of {point.name()} at {case['current']:g} A, "
             f"seed {seed}",
             mismatch_header(corner, seed).rstrip(),
             f"vgate gate 0 {case['gate']:g}"]
    for instance in range(case["count"]):
        lines += [f"i{instance} 0 s{instance} {case['current']:g}",
                  f"x{instance} 0 gate s{instance} s{instance} {PREFIX}{point.kind} "
                  f"w={point.width:g} l={point.length:g} nf={point.fingers}"]
    lines += [".control", "op"]
    lines += [f"echo source_{instance} = $&v(s{instance})" for instance in range(case["count"])]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(corner, folder, table=None, seed=COMPARISON_SEED, case=COMPARISON):
    """Sample sigma of a separate follower run beside the table's value at that corner."""
    figures = run_ngspice(comparison_deck(corner, seed, case), folder, "comparison")
    values = np.array([figures[f"source_{instance}"] for instance in range(case["count"])
                       if f"source_{instance}" in figures])
    if len(values) != case["count"]:
        raise KitError(f"comparison run in {folder} printed {len(values)} of "
                       f"{case['count']} sources")
    simulated = float(np.std(values, ddof=1))
    table = table or load()
    geometry = (case["kind"], case["width"], case["length"], case["fingers"])
    predicted = table.threshold_sigma(*geometry, corner=corner.name)
    levels = {level: table.threshold_sigma(*geometry, corner=corner.name, level=level)
              for level in LEVELS}
    return {**case, "corner": corner.name, "seed": seed, "simulated": simulated,
            "predicted": predicted, "ratio": simulated / predicted, "levels": levels,
            "mean": float(np.mean(values))}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(table, block, sizes, comparison, command):
    """Laws, the block's sigmas and the comparison, as text."""
    lines = [f"Mismatch fits from `{command}`", ""]
    lines.append(f"{'kind':<15} {'corner':<8} {'level':<7} {'A (mV um)':>10} "
                 f"{'a (um)':>8} {'b (um)':>8} {'c (um2)':>8}")
    for (kind, corner, level), law in table.laws.items():
        lines.append(f"{kind:<15} {corner:<8} {level:<7} {law.coefficient * 1e3:>10.3f} "
                     f"{law.length_term:>8.4f} {law.width_term:>8.4f} {law.area_term:>8.4f}")
    lines += ["", f"{'corner':<8} {'A (% um)':>9} {'edge (um)':>10}"]
    for corner, law in table.capacitors.items():
        lines.append(f"{corner:<8} {law.coefficient * 100:>9.4f} {law.edge:>10.4f}")
    lines += ["", f"{'device':<34} " + " ".join(f"{corner:>8}" for corner in table.corners)
              + "  (mV, greater level)"]
    for point in block:
        values = [table.threshold_sigma(point.kind, point.width, point.length, point.fingers,
                                        corner=corner) * 1e3 for corner in table.corners]
        lines.append(f"{point.name():<34} " + " ".join(f"{value:>8.3f}" for value in values))
    for width, length in sizes:
        values = [table.capacitor_sigma(width, length, corner=corner) * 100
                  for corner in table.corners]
        lines.append(f"{CAPACITOR + f' {width:g}x{length:g}':<34} "
                     + " ".join(f"{value:>8.4f}" for value in values) + "  (%)")
    if comparison:
        lines += ["", f"{comparison['count']} followers of {comparison['name']} "
                      f"({comparison['kind']} {comparison['width']:g}/{comparison['length']:g}) "
                      f"at {comparison['current']:g} A, gate {comparison['gate']:g} V, "
                      f"{comparison['corner']}, seed {comparison['seed']}:",
                  f"  sample sigma {comparison['simulated'] * 1e3:.3f} mV, table "
                  f"{comparison['predicted'] * 1e3:.3f} mV, ratio {comparison['ratio']:.3f}",
                  "  table by level " + ", ".join(f"{level} {value * 1e3:.3f} mV" for level, value
                                                   in comparison["levels"].items())]
    refused = table.refused
    if refused:
        lines += ["", "Left out of their fits:"]
        lines += [f"  {entry}" for entry in refused]
    return "\n".join(lines) + "\n"
