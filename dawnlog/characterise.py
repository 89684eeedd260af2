# ============================================================================
# characterise.py  Device and detector fits from ngspice sweeps
# ============================================================================

import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ekv, models, netlist, screen, topology
from .kit import (PREFIX, KitError, deck_header, model_corners, read_toml, run_ngspice,
                  thermal_voltage)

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

# Photodetector sweep: dark, then three points a decade from 1 pA to 1 uA
PHOTOCURRENTS  = (0.0,) + tuple(float(f"{10.0 ** (step / 3.0):.4g}") for step in range(-36, -17))
DETECTOR_DRAIN = 0.4                      # V, a mid-range LOG level

# Fit window and regions
LEAKAGE_MARGIN = 30.0                     # points kept above this many times the foot
CURRENT_FLOOR  = 1e-14                    # A, below it gmin and junctions dominate
INITIAL_CEILING = 3e-6                    # A per square, first EKV fit of each curve
SHAPE_PENALTY  = 0.05                     # keeps the shape terms small
ANCHOR_PENALTY = 0.05                     # holds IS and VT near the fits of each curve
ANCHOR_SCALES  = (1.0, 10.0, 10.0)        # per unit of ln IS, n and VT
FIT_ERROR_MAX  = 0.3                      # rms in ln I of an acceptable fit

# Photodetector fit, and the fitted values in table order
DETECTOR_VALUES  = ("junction_current", "junction_slope", "dark_current", "channel_current",
                    "channel_slope", "channel_rolloff")
CHANNEL_RESOLVED = 1e-3                   # of the load, least channel share that starts the fit
SUPPLY_TOLERANCE = 1e-3                   # of the load, VPD and load current apart
SUPPLY_FLOOR     = 1e-15                  # A, gmin at about 1 V
LOAD_ERROR_MAX   = 0.02                   # of the load current, at any swept point
WELL_ERROR_MAX   = 2e-3                   # V of well drop, at any lit point

# Coefficients that make every drain node equal, with no body term
CONSTANT       = np.r_[np.ones(len(ekv.DRAIN_NODES)), np.zeros(len(ekv.BODY_TERMS))]
SHAPE_COUNT    = len(ekv.SHAPE_CENTRES) * len(ekv.SHAPE_SETS)


def tag(kind, width, length, fingers=1):
    name = f"{kind}_w{width:g}_l{length:g}" + (f"_f{fingers}" if fingers > 1 else "")
    return name.replace(".", "p")


def geometries():
    """Kind, finger width, length and finger count of every size on the grid."""
    return [(kind, width, length, 1) for kind, lengths in LENGTHS.items()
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
    for kind, width, length, fingers in devices:
        name = tag(kind, width, length, fingers)
        negative = kind.startswith("pfet")
        drain, gate, body = ("dp", "gp", "bp") if negative else ("d", "g", "b")
        size = f"w={width:g} l={length:g}"
        if fingers > 1:
            size = f"w={netlist.number(width * fingers)} l={length:g} nf={fingers}"
        lines.append(f"vs_{name} {drain} n_{name} 0")
        lines.append(f"x_{name} n_{name} {gate} 0 {body} {PREFIX}{kind} {size}")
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
    """Photocurrent steps into the detector, its junctions drawn as in the layout."""
    junctions = " ".join(f"{key}={netlist.number(value)}"
                         for key, value in topology.detector_junctions(width).items())
    lines = [f"* dawnlog characterise detector {corner.name}", deck_header(corner),
             f"vpd vpd 0 {corner.vdd:g}",
             f"vlog pdd 0 {DETECTOR_DRAIN:g}",
             "iph pdw pdd 0",
             f"xpd pdd pdw vpd pdw {PREFIX}pfet_01v8 w={width:g} l={length:g} nf=1 {junctions}",
             ".control"]
    for index, current in enumerate(PHOTOCURRENTS):
        lines += [f"alter iph dc = {current:g}", "op",
                  "let load = i(vlog)", "let well = v(vpd) - v(pdw)", "let supply = -i(vpd)",
                  f"echo load_{index} = $&load", f"echo well_{index} = $&well",
                  f"echo supply_{index} = $&supply"]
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
    kind, width, length, fingers, process, temp, gate, drain, body, current = job
    entry = {"kind": kind, "width": width, "length": length, "fingers": fingers,
             "process": process, "temp": temp,
             "off_current": off_currents(gate, drain, body, current)}
    try:
        coefficients, weights, rms, worst = fit_device(gate, drain, body, current,
                                                       fingers * width / length,
                                                       thermal_voltage(temp))
    except KitError as problem:
        entry["unfit"] = str(problem)
        return entry
    entry.update({"log_is": list(coefficients[0]), "slope": list(coefficients[1]),
                  "threshold": list(coefficients[2]), "shape": list(weights),
                  "rms_error": rms, "weak_error": worst["weak"],
                  "moderate_error": worst["moderate"], "strong_error": worst["strong"]})
    return entry


def sweep_corner(corner, folder, devices):
    folder = Path(folder) / f"{corner.process}_{corner.temp:g}"
    run_ngspice(sweep_deck(corner, devices), folder, "sweep")
    return devices, read_sweeps(folder, len(devices))


def fit_sweeps(corners, sweeps, workers):
    """Every device of every corner's sweep, fitted in processes."""
    jobs = []
    for corner, (devices, (gate, drain, body, currents)) in zip(corners, sweeps):
        for index, (kind, width, length, fingers) in enumerate(devices):
            jobs.append((kind, width, length, fingers, corner.process, corner.temp,
                         gate, drain, body, currents[:, index]))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(fit_entry, jobs, chunksize=4))


def check_lost(fits):
    """A size that neither fits nor is refused by the screen is a fault of the fit."""
    lost = [f"{fit['kind']} w={fit['width']:g} l={fit['length']:g}"
            + (f" nf={fit['fingers']}" if fit.get("fingers", 1) > 1 else "")
            + f" at {fit['process']} {fit['temp']:g} C: {fit['unfit']}" for fit in fits
            if fit.get("unfit") and not fit.get("refused")]
    if lost:
        raise KitError("sizes that the screen passes could not be fitted:\n  " + "\n  ".join(lost))


# ----------------------------------------------------------------------------
# Photodetector
# ----------------------------------------------------------------------------

def detector_points(figures, corner_name):
    """Well drop, load current and VPD current at each photocurrent of one run."""
    columns = {"well": [], "load": [], "supply": []}
    for index in range(len(PHOTOCURRENTS)):
        for key, values in columns.items():
            if f"{key}_{index}" not in figures:
                raise KitError(f"detector run at {corner_name} printed no {key}_{index}")
            values.append(figures[f"{key}_{index}"])
    well, load, supply = (np.array(columns[key]) for key in ("well", "load", "supply"))
    apart = np.abs(supply - load) > SUPPLY_TOLERANCE * np.abs(load) + SUPPLY_FLOOR
    if apart.any():
        index = int(np.argmax(apart))
        raise KitError(f"detector at {corner_name} draws {supply[index]:.4g} A from VPD but gives "
                       f"{load[index]:.4g} A to the load at {PHOTOCURRENTS[index]:g} A")
    return well, load, supply


def detector_law(values, photocurrent, ut):
    """Well drop and load current of fit values, in the order fit_detector keeps them."""
    junction, junction_slope, dark, channel, inverse_slope, curvature = values
    drop = models.detector_drop(photocurrent, math.exp(dark), math.exp(junction), junction_slope, ut)
    channel_current = models.detector_channel(drop, math.exp(channel), 1.0 / inverse_slope,
                                              -curvature / ut ** 2, ut)
    return drop, photocurrent + math.exp(dark) + channel_current


def fit_detector(photocurrent, well, load, ut):
    """Junction, dark current and channel of the detector at one corner.

    The junction starts from the upper half of the lit points, where the dark
    current is negligible, and the channel from the points where it carries
    a resolvable share of the load. One fit of both then takes the well drop
    of the lit points and the load current of all points."""
    photocurrent, well, load = (np.asarray(values, dtype=float) for values in (photocurrent, well, load))
    lit = photocurrent > 0.0
    if np.count_nonzero(~lit) != 1 or lit.sum() < 6:
        raise KitError("the detector sweep needs one dark point and six or more lit points")
    dark = float(load[~lit][0])
    if not dark > 0.0:
        raise KitError(f"the dark detector gives {dark:.3g} A to the load")

    # Junction from the upper half, channel from what the load carries beyond it
    upper = lit & (photocurrent >= np.median(photocurrent[lit]))
    rise, offset = np.polyfit(np.log(photocurrent[upper]), well[upper], 1)
    channel = load - photocurrent - dark
    resolved = lit & (channel > CHANNEL_RESOLVED * load)
    if resolved.sum() < 4:
        raise KitError(f"the detector channel carries {CHANNEL_RESOLVED:.1%} of the load at only "
                       f"{resolved.sum()} points, too few to fit")
    curvature, inverse_slope, channel_log = np.polyfit(well[resolved] / ut, np.log(channel[resolved]), 2)
    start = np.array([-offset / rise, rise / ut, math.log(dark), channel_log, inverse_slope, curvature])

    def residual(values):
        drop, current = detector_law(values, photocurrent, ut)
        return np.concatenate([(drop[lit] - well[lit]) / ut, np.log(current / load)])

    values = least_squares(residual, start, method="lm", x_scale="jac").x
    drop, current = detector_law(values, photocurrent, ut)
    return {"junction_current": math.exp(values[0]), "junction_slope": values[1],
            "dark_current":     math.exp(values[2]), "channel_current": math.exp(values[3]),
            "channel_slope":    1.0 / values[4],     "channel_rolloff": -values[5] / ut ** 2,
            "well_error":       float(np.max(np.abs(drop[lit] - well[lit]))),
            "load_error":       float(np.max(np.abs(current / load - 1.0)))}


def check_detector(fit, greatest, ut):
    """Stops on a fit that misses its points or whose channel turns over within them."""
    if not fit["well_error"] <= WELL_ERROR_MAX:
        raise KitError(f"the detector fit misses the well drop by {1e3 * fit['well_error']:.2f} mV, "
                       f"more than {1e3 * WELL_ERROR_MAX:g} mV")
    if not fit["load_error"] <= LOAD_ERROR_MAX:
        raise KitError(f"the detector fit misses the load current by {fit['load_error']:.2%}, "
                       f"more than {LOAD_ERROR_MAX:.0%}")
    top = models.detector_drop(greatest, fit["dark_current"], fit["junction_current"],
                               fit["junction_slope"], ut)
    rise = 1.0 / (fit["channel_slope"] * ut) - 2.0 * fit["channel_rolloff"] * top
    if not (fit["channel_slope"] > 0.0 and rise > 0.0):
        raise KitError("the fitted detector channel falls as the well drop grows, within the swept range")


def detector_corner(corner, folder, detector):
    width, length = detector
    figures = run_ngspice(detector_deck(corner, width, length), Path(folder) / corner.name, "detector")
    well, load, supply = detector_points(figures, corner.name)
    try:
        fit = fit_detector(PHOTOCURRENTS, well, load, corner.ut)
        check_detector(fit, max(PHOTOCURRENTS), corner.ut)
    except KitError as problem:
        raise KitError(f"detector at {corner.name}: {problem}") from None
    return {"corner": corner.name, "width": width, "length": length, "temp": corner.temp,
            "vpd": corner.vdd, "drain": DETECTOR_DRAIN, **fit,
            "photocurrent": list(PHOTOCURRENTS), "well_drop": list(well),
            "load_current": list(load), "supply_current": list(supply)}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number_list(values, digits=5):
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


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
                  f'length         = {fit["length"]:g}']
        if fit.get("fingers", 1) > 1:
            lines.append(f'fingers        = {fit["fingers"]}')
        lines += [f'process        = "{fit["process"]}"',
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
        lines += detector_lines(detector)
    Path(path).write_text("\n".join(lines))


def detector_lines(detector):
    """One [[detector]] entry: fitted values, their errors and the ngspice points."""
    lines = ["[[detector]]", f'{"corner":<16} = "{detector["corner"]}"']
    for key in ("width", "length", "temp", "vpd", "drain"):
        lines.append(f"{key:<16} = {detector[key]:g}")
    for key in DETECTOR_VALUES:
        lines.append(f"{key:<16} = {detector[key]:.6g}")
    for key in ("well_error", "load_error"):
        lines.append(f"{key:<16} = {detector[key]:.3g}")
    for key in ("photocurrent", "well_drop", "load_current", "supply_current"):
        lines.append(f"{key:<16} = {number_list(detector[key], 6)}")
    return lines + [""]


def characterise(device_corners, detector_corners, detector, folder, table, sources, workers=2,
                 screened=None):
    """One ngspice run at a time per worker, each corner in its own folder; fits in processes.

    Only the fits at the screened corners, by default all, carry the screen's verdict."""
    corners = model_corners(device_corners)
    devices = geometries()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda corner: sweep_corner(corner, folder, devices), corners))
        detectors = list(pool.map(lambda corner: detector_corner(corner, folder, detector),
                                  detector_corners))
    fits = fit_sweeps(corners, sweeps, workers)
    mark_refused(fits, devices, model_corners(screened or device_corners), folder, workers)
    check_lost(fits)
    write_table(table, fits, detectors, sources)
    return fits, detectors


def characterise_fingers(devices, device_corners, folder, workers=2, screened=None):
    """Fits of multi-finger devices, each swept whole at its own finger count.

    devices holds (kind, finger width, length, fingers); the fits at the
    screened corners, by default all, carry the screen's verdict."""
    corners = model_corners(device_corners)
    devices = list(devices)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda corner: sweep_corner(corner, folder, devices), corners))
    fits = fit_sweeps(corners, sweeps, workers)
    mark_refused(fits, devices, model_corners(screened or device_corners), folder, workers)
    check_lost(fits)
    return fits


def mark_refused(fits, devices, corners, folder, workers):
    """The model bin screen's verdict on every fitted size, kept beside its fit."""
    sizes = [(tag(kind, width, length, fingers), kind, width * fingers, length, fingers)
             for kind, width, length, fingers in devices]
    findings = screen.screen(sizes, corners, Path(folder) / "screen", workers)
    model_corner = {corner.name: (corner.process, corner.temp) for corner in corners}
    reasons = {}
    for finding in findings:
        key = (finding.kind, round(finding.w / finding.nf, 3), round(finding.l, 3),
               finding.nf) + model_corner[finding.corner]
        reasons[key] = finding.reason
    for fit in fits:
        fit["refused"] = reasons.get((fit["kind"], round(fit["width"], 3), round(fit["length"], 3),
                                      fit["fingers"], fit["process"], fit["temp"]), "")


def read_table(path):
    """Rows of a written table: the one-finger fits and the photodetector entries.

    The fits made at a finger count are left out, since they are made again
    from the block's sizes."""
    data = read_toml(path, "device table", KitError, "; run `dawnlog characterise`")
    fits = [row for row in data.get("fit", []) if row.get("fingers", 1) == 1]
    if not fits:
        raise KitError(f"device table {path} holds no one-finger fit; run `dawnlog characterise`")
    return fits, list(data.get("detector", []))
