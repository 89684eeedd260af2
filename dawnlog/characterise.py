# ============================================================================
# characterise.py  Device and detector fits from ngspice sweeps
# ============================================================================

import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ekv, screen
from .kit import PREFIX, KitError, deck_header, model_corners, run_ngspice, thermal_voltage

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Lengths and finger widths (um) on the kit's bin edges, since each bin's
# parameters run linearly in 1/L and 1/W and bend at its edges. The short
# bins get a middle length too, where threshold roll-off bends the current.
LENGTHS = {
    "nfet_01v8":     (0.15, 0.18, 0.21, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
    "pfet_01v8":     (0.15, 0.18, 0.21, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8_lvt": (0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 4.0, 8.0),
    "pfet_01v8_hvt": (0.15, 0.18, 0.21, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
}
WIDTHS        = (0.42, 0.55, 1.0, 3.0, 5.0)
DRAIN_STEPS   = ekv.DRAIN_NODES                                      # V
BODY_STEPS    = (0.0, 0.25, 0.5, 0.8, 1.2, 1.6)                      # V
GATE_START    = -0.5                                                 # V
GATE_STOP     = 1.98                                                 # V
GATE_STEP     = 0.01                                                 # V
OFF_DRAINS    = (1.0, 1.4, 1.98)                                     # V, off current table

PHOTOCURRENTS  = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)
DETECTOR_DRAIN = 0.4                      # V, a mid-range LOG level

# Fit window and regions
LEAKAGE_MARGIN = 30.0                     # points kept above this many times the foot
CURRENT_FLOOR  = 1e-14                    # A, below it gmin and junctions dominate
INITIAL_CEILING = 3e-6                    # A per square, first EKV fit of each curve
SHAPE_PENALTY  = 0.05                     # keeps the shape terms small
ANCHOR_PENALTY = 0.05                     # holds IS and VT near the fits of each curve
ANCHOR_SCALES  = (1.0, 10.0, 10.0)        # per unit of ln IS, n and VT
FIT_ERROR_MAX  = 0.3                      # rms in ln I of an acceptable fit

# Coefficients that make every drain node equal, with no body term
CONSTANT       = np.r_[np.ones(len(ekv.DRAIN_NODES)), np.zeros(len(ekv.BODY_TERMS))]
SHAPE_COUNT    = len(ekv.SHAPE_CENTRES) * len(ekv.SHAPE_SETS)


def tag(kind, width, length):
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


def geometries():
    return [(kind, width, length) for kind, lengths in LENGTHS.items()
            for length in lengths for width in WIDTHS]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sweep_deck(corner, devices):
    """Gate sweeps of every device at each drain and body step, in one run."""
    lines = [f"* dawnlog characterise {corner.process} {corner.temp:g} C", deck_header(corner),
             "vgate g 0 0",
             "vdrain d 0 1",
             "vbody b 0 0",
             "egate gp 0 g 0 -1",
             "edrain dp 0 d 0 -1",
             "ebody bp 0 b 0 -1"]
    vectors = []
    for kind, width, length in devices:
        name = tag(kind, width, length)
        negative = kind.startswith("pfet")
        drain, gate, body = ("dp", "gp", "bp") if negative else ("d", "g", "b")
        lines.append(f"vs_{name} {drain} n_{name} 0")
        lines.append(f"x_{name} n_{name} {gate} 0 {body} {PREFIX}{kind} w={width:g} l={length:g}")
        vectors.append(f"i(vs_{name})")
    lines.append(".control")
    for drain_index, drain in enumerate(DRAIN_STEPS):
        lines.append(f"alter vdrain dc = {drain:g}")
        for body_index, body in enumerate(BODY_STEPS):
            lines += [f"alter vbody dc = {-body:g}",
                      f"dc vgate {GATE_START:g} {GATE_STOP:g} {GATE_STEP:g}",
                      f"wrdata sweep_{drain_index}_{body_index}.txt " + " ".join(vectors),
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_deck(corner, width, length):
    lines = [f"* dawnlog characterise detector {corner.name}", deck_header(corner),
             f"vpd vpd 0 {corner.vdd:g}",
             f"vlog pdd 0 {DETECTOR_DRAIN:g}",
             f"iph pdw pdd {PHOTOCURRENTS[0]:g}",
             f"xpd pdd pdw vpd pdw {PREFIX}pfet_01v8 w={width:g} l={length:g}",
             ".control"]
    for index, current in enumerate(PHOTOCURRENTS):
        lines += [f"alter iph dc = {current:g}", "op",
                  f"let load = i(vlog)", f"let well = v(vpd) - v(pdw)",
                  f"echo load_{index} = $&load", f"echo well_{index} = $&well"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------

def read_sweep(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise KitError(f"sweep output {path} cannot be read: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise KitError(f"sweep output {path} has {table.shape} columns, expected {2 * count}")
    return table[:, 0], np.abs(table[:, 1::2])


def read_sweeps(folder, count):
    """Gate, drain and body voltages of every point, and the currents of each device."""
    gates, drains, bodies, currents = [], [], [], []
    for drain_index, drain in enumerate(DRAIN_STEPS):
        for body_index, body in enumerate(BODY_STEPS):
            gate, current = read_sweep(Path(folder) / f"sweep_{drain_index}_{body_index}.txt", count)
            gates.append(gate)
            drains.append(np.full(len(gate), drain))
            bodies.append(np.full(len(gate), body))
            currents.append(current)
    return (np.concatenate(gates), np.concatenate(drains), np.concatenate(bodies),
            np.concatenate(currents))


def above_leakage(gate, drain, body, current):
    """Points of each curve above its foot, where the channel carries the current.

    Below the foot a pfet shows drain leakage that rises as the gate turns
    further off, so the points left of each curve's least current go too."""
    keep = np.zeros(len(current), dtype=bool)
    for drain_value in DRAIN_STEPS:
        for body_value in BODY_STEPS:
            index = np.flatnonzero((drain == drain_value) & (body == body_value))
            if index.size == 0:
                continue
            curve = current[index]
            foot = int(np.argmin(curve))
            floor = max(LEAKAGE_MARGIN * curve[foot], CURRENT_FLOOR)
            keep[index[(np.arange(index.size) > foot) & (curve > floor)]] = True
    return keep


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def curve_fit(gate, current_square, drain, ut, start):
    """ln IS, n and VT of one curve, bounded around the saturated curve's fit."""
    def residual(values):
        model = ekv.log_current_square(np.outer(values, np.ones(ekv.TERM_COUNT)) * CONSTANT,
                                       np.zeros(SHAPE_COUNT), gate, drain, 0.0, ut)
        return model - np.log(current_square)
    low = start - np.array([3.0, start[1] - 1.0, 1.0])
    high = start + np.array([3.0, 1.5, 1.0])
    return least_squares(residual, start, bounds=(low, high), method="trf").x


def fit_device(gate, drain, body, current, ratio, ut):
    """Coefficients, shape weights and errors of one device at one model corner."""
    keep = above_leakage(gate, drain, body, current)
    square = current / ratio
    top = DRAIN_STEPS[-1]
    saturated = keep & (drain == top) & (body == 0.0) & (square < INITIAL_CEILING)
    if saturated.sum() < 8:
        raise KitError("too few points above leakage in the saturated curve")
    is_square, slope, threshold = ekv.fit(gate[saturated], square[saturated], ut)
    start = np.array([math.log(is_square), slope, threshold])

    # One EKV fit per curve, then the terms by linear least squares
    rows, values = [], []
    for drain_value in DRAIN_STEPS:
        for body_value in BODY_STEPS:
            curve = keep & (drain == drain_value) & (body == body_value) & (square < INITIAL_CEILING)
            if curve.sum() < 8:
                continue
            values.append(curve_fit(gate[curve], square[curve], drain_value, ut, start))
            rows.append(ekv.terms(drain_value, body_value))
    if len(rows) < ekv.TERM_COUNT + 2:
        raise KitError("too few curves above leakage to fit the bias terms")
    coefficients = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0].T

    # Whole fit over every other point kept, the shape terms held small
    subset = keep.copy()
    subset[1::2] = False
    target = np.log(square[subset])

    # IS and VT trade off in weak inversion, and the shape can take up the
    # difference above it, so a weak pull toward the curve fits keeps them apart
    anchor = coefficients.ravel()
    scales = np.repeat(ANCHOR_SCALES, ekv.TERM_COUNT)

    def residual(values):
        model = ekv.log_current_square(values[:-SHAPE_COUNT].reshape(3, -1), values[-SHAPE_COUNT:],
                                       gate[subset], drain[subset], body[subset], ut)
        error = np.where(np.isfinite(model), model - target, 10.0)
        return np.concatenate([error, SHAPE_PENALTY * values[-SHAPE_COUNT:],
                               ANCHOR_PENALTY * scales * (values[:-SHAPE_COUNT] - anchor)])

    start = np.concatenate([anchor, np.zeros(SHAPE_COUNT)])
    found = least_squares(residual, start, method="lm", x_scale="jac")
    coefficients = found.x[:-SHAPE_COUNT].reshape(3, -1)
    weights = found.x[-SHAPE_COUNT:]

    model = ekv.log_current_square(coefficients, weights, gate[keep], drain[keep], body[keep], ut)
    error = model - np.log(square[keep])
    rms = float(np.sqrt(np.mean(error ** 2)))
    if not rms < FIT_ERROR_MAX:
        raise KitError(f"the fit misses the sweeps by {rms:.2f} rms in ln I")
    _, slopes, thresholds = ekv.bias_parameters(coefficients, drain[keep], body[keep])
    level = ekv.interpolation((gate[keep] - thresholds) / (slopes * ut))
    regions = ekv.region(level)
    worst = {}
    for region in ekv.REGIONS:
        inside = regions == region
        worst[region] = float(np.max(np.abs(np.expm1(error[inside])))) if inside.any() else 0.0
    return coefficients, weights, rms, worst


def off_currents(gate, drain, body, current):
    """Current at zero gate voltage and zero body bias, at each off-current drain."""
    values = []
    for drain_value in OFF_DRAINS:
        index = np.flatnonzero((drain == drain_value) & (body == 0.0))
        values.append(float(current[index[np.argmin(np.abs(gate[index]))]]))
    return values


def fit_entry(job):
    """One table row; a size that cannot be fitted keeps its reason instead."""
    kind, width, length, process, temp, gate, drain, body, current = job
    entry = {"kind": kind, "width": width, "length": length, "process": process, "temp": temp,
             "off_current": off_currents(gate, drain, body, current)}
    try:
        coefficients, weights, rms, worst = fit_device(gate, drain, body, current,
                                                       width / length, thermal_voltage(temp))
    except KitError as problem:
        entry["unfit"] = str(problem)
        return entry
    entry.update({"log_is": list(coefficients[0]), "slope": list(coefficients[1]),
                  "threshold": list(coefficients[2]), "shape": list(weights),
                  "rms_error": rms, "weak_error": worst["weak"],
                  "moderate_error": worst["moderate"], "strong_error": worst["strong"]})
    return entry


def sweep_corner(corner, folder):
    folder = Path(folder) / f"{corner.process}_{corner.temp:g}"
    devices = geometries()
    run_ngspice(sweep_deck(corner, devices), folder, "sweep")
    return devices, read_sweeps(folder, len(devices))


def detector_corner(corner, folder, detector):
    figures = run_ngspice(detector_deck(corner, *detector), Path(folder) / corner.name, "detector")
    loads, wells = [], []
    for index in range(len(PHOTOCURRENTS)):
        try:
            loads.append(figures[f"load_{index}"])
            wells.append(figures[f"well_{index}"])
        except KeyError:
            raise KitError(f"detector run at {corner.name} printed no figure {index}") from None
    return {"corner": corner.name, "width": detector[0], "length": detector[1],
            "photocurrent": list(PHOTOCURRENTS), "load_current": loads, "well_drop": wells}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number_list(values):
    return "[" + ", ".join(f"{value:.5g}" for value in values) + "]"


def write_table(path, fits, detectors, sources):
    lines = ["# " + "=" * 76,
             "# devices.toml  Device and photodetector fits of the SKY130 models",
             "# " + "=" * 76,
             "# Generated by `dawnlog characterise` from ngspice sweeps at the model corners of",
             f"# {', '.join(sources)}; do not edit. Currents in A, voltages in V, sizes in um.",
             "",
             "[model]",
             f"body          = {ekv.BODY_POTENTIAL:g}",
             f"drain_nodes   = {number_list(ekv.DRAIN_NODES)}",
             f"shape_centres = {number_list(ekv.SHAPE_CENTRES)}",
             f"shape_widths  = {number_list(ekv.SHAPE_WIDTHS)}",
             f"gate_range    = {number_list((GATE_START, GATE_STOP))}",
             f"drain_max     = {DRAIN_STEPS[-1]:g}",
             f"body_max      = {BODY_STEPS[-1]:g}",
             f"off_drains    = {number_list(OFF_DRAINS)}",
             ""]
    for fit in fits:
        lines += ["[[fit]]",
                  f'kind           = "{fit["kind"]}"',
                  f'width          = {fit["width"]:g}',
                  f'length         = {fit["length"]:g}',
                  f'process        = "{fit["process"]}"',
                  f'temp           = {fit["temp"]:g}']
        for key in ("log_is", "slope", "threshold", "shape", "off_current"):
            if key in fit:
                lines.append(f"{key:<14} = {number_list(fit[key])}")
        for key in ("rms_error", "weak_error", "moderate_error", "strong_error"):
            if key in fit:
                lines.append(f"{key:<14} = {fit[key]:.3g}")
        for key in ("unfit", "refused"):
            if fit.get(key):
                text = fit[key].replace("\\", "\\\\").replace('"', '\\"')
                lines.append(f'{key:<14} = "{text}"')
        lines.append("")
    for detector in detectors:
        lines.append("[[detector]]")
        lines.append(f'corner       = "{detector["corner"]}"')
        lines.append(f'width        = {detector["width"]:g}')
        lines.append(f'length       = {detector["length"]:g}')
        for key in ("photocurrent", "load_current", "well_drop"):
            lines.append(f"{key:<12} = {number_list(detector[key])}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def characterise(device_corners, detector_corners, detector, folder, table, sources, workers=2):
    """One ngspice run at a time per worker, each corner in its own folder; fits in processes."""
    corners = model_corners(device_corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda corner: sweep_corner(corner, folder), corners))
        detectors = list(pool.map(lambda corner: detector_corner(corner, folder, detector),
                                  detector_corners))
    jobs = []
    for corner, (devices, (gate, drain, body, currents)) in zip(corners, sweeps):
        for index, (kind, width, length) in enumerate(devices):
            jobs.append((kind, width, length, corner.process, corner.temp,
                         gate, drain, body, currents[:, index]))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        fits = list(pool.map(fit_entry, jobs, chunksize=4))
    mark_refused(fits, corners, folder, workers)
    # A size that neither fits nor is refused by the screen is a fault of the fit
    lost = [f"{fit['kind']} w={fit['width']:g} l={fit['length']:g} at {fit['process']} "
            f"{fit['temp']:g} C: {fit['unfit']}" for fit in fits
            if fit.get("unfit") and not fit.get("refused")]
    if lost:
        raise KitError("sizes that the screen passes could not be fitted:\n  " + "\n  ".join(lost))
    write_table(table, fits, detectors, sources)
    return fits, detectors


def mark_refused(fits, corners, folder, workers):
    """The model bin screen's verdict on every fitted size, kept beside its fit."""
    devices = [(tag(kind, width, length), kind, width, length, 1)
               for kind, width, length in geometries()]
    findings = screen.screen(devices, corners, Path(folder) / "screen", workers)
    model_corner = {corner.name: (corner.process, corner.temp) for corner in corners}
    reasons = {}
    for finding in findings:
        key = (finding.kind, finding.w, finding.l) + model_corner[finding.corner]
        reasons[key] = finding.reason
    for fit in fits:
        fit["refused"] = reasons.get((fit["kind"], fit["width"], fit["length"],
                                      fit["process"], fit["temp"]), "")
