# ============================================================================
# characterise.py  EKV and detector fits from ngspice sweeps
# ============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ekv
from .kit import PREFIX, KitError, deck_header, run_ngspice

SWEEP_WIDTH   = 2.0                       # um, every swept device
SWEEP_STEP    = 0.005                     # V
SWEEP_START   = -0.5                      # V, reaches weak inversion of leaky devices
LENGTHS = {
    "nfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_hvt": (0.15, 0.5, 1.0, 2.0, 4.0),
}
BIASES        = {"nfet_01v8": ("sat", "diode")}
PHOTOCURRENTS = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)
DETECTOR_DRAIN = 0.4                      # V, a mid-range LOG level
EARLY_STEP     = 0.5                      # V below VDD for the second drain sweep

# Fit window per square, wide enough for five decades of weak inversion
FIT_FLOOR_FRACTION = 1e-4
FIT_CEILING_IC     = 10.0
LEAKAGE_MARGIN     = 30.0
FIT_ERROR_MAX      = 0.3


def tag(kind, length, bias):
    return f"{kind}_{length:g}_{bias}".replace(".", "p")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sweep_deck(corner):
    """Every kind and length, saturated at the corner's VDD and diode-connected."""
    lines = [f"* dawnlog characterise {corner.name}", deck_header(corner),
             "vsweep g 0 0",
             "egate gp 0 g 0 -1",
             f"vdrain dn 0 {corner.vdd:g}",
             f"vdrainp dp 0 {-corner.vdd:g}"]
    vectors = []
    for kind, lengths in LENGTHS.items():
        negative = kind.startswith("pfet")
        gate = "gp" if negative else "g"
        drain = "dp" if negative else "dn"
        for length in lengths:
            for bias in BIASES.get(kind, ("sat",)):
                name = tag(kind, length, bias)
                node = f"n_{name}"
                if bias == "sat":
                    lines.append(f"vs_{name} {drain} {node} 0")
                    lines.append(f"x_{name} {node} {gate} 0 0 {PREFIX}{kind} "
                                 f"w={SWEEP_WIDTH:g} l={length:g}")
                else:
                    lines.append(f"vs_{name} {gate} {node} 0")
                    lines.append(f"x_{name} {node} {node} 0 0 {PREFIX}{kind} "
                                 f"w={SWEEP_WIDTH:g} l={length:g}")
                vectors.append(f"i(vs_{name})")
    low = corner.vdd - EARLY_STEP
    lines += [".control",
              f"dc vsweep {SWEEP_START:g} {corner.vdd:g} {SWEEP_STEP:g}",
              "wrdata sweep.txt " + " ".join(vectors),
              f"alter vdrain dc = {low:g}",
              f"alter vdrainp dc = {-low:g}",
              f"dc vsweep {SWEEP_START:g} {corner.vdd:g} {SWEEP_STEP:g}",
              "wrdata sweep_low.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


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
# Fits
# ----------------------------------------------------------------------------

def read_sweep(path, count):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise KitError(f"sweep output {path} cannot be read: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise KitError(f"sweep output {path} has {table.shape} columns, expected {2 * count}")
    return table[:, 0], np.abs(table[:, 1::2])


def fit_window(voltage, current_square, is_square):
    low = max(leakage_floor(current_square), FIT_FLOOR_FRACTION * is_square)
    high = FIT_CEILING_IC * is_square
    return (current_square > low) & (current_square < high)


def leakage_floor(current_square):
    """Junction leakage and gmin flatten the sweep's foot; fit well above it.

    A device already on at zero gate voltage has no flat foot, so the floor
    drops to just above the least current there."""
    least = float(np.min(current_square))
    floor = max(1e-12, LEAKAGE_MARGIN * least)
    if np.count_nonzero(current_square > floor) < 20:
        floor = max(1e-12, 1.5 * least)
    return floor


def fit_device(voltage, current, ratio, ut, drain=None):
    """Fits (is_square, n, vt0); returns them with the rms error of ln I."""
    current_square = current / ratio
    # A diode reverses below zero; a saturated pfet shows drain leakage there
    forward = voltage >= voltage[int(np.argmin(current_square))]
    if drain is not None:
        forward &= voltage > 0.02
    window = (current_square > leakage_floor(current_square)) & (current_square < 3e-6) & forward
    for _ in range(4):
        if window.sum() < 8:
            raise KitError("too few points in the fit window")
        vds = None if drain is None else drain[window]
        params = ekv.fit(voltage[window], current_square[window], ut, vds)
        window = fit_window(voltage, current_square, params[0]) & forward
    vds = None if drain is None else drain[window]
    model = ekv.drain_current(voltage[window], *params, ut, vds=vds)
    error = float(np.sqrt(np.mean(np.log(current_square[window] / model) ** 2)))
    if not error < FIT_ERROR_MAX:
        raise KitError(f"the fit misses the sweep by {error:.2f} rms in ln I")
    return params, error


def early_voltage(current, current_low, ratio, is_square):
    """I / gds at an inversion coefficient of one, from two drain voltages."""
    point = int(np.argmin(np.abs(np.log(current / ratio / is_square))))
    step = math.log(current[point] / current_low[point])
    if step <= 0:
        raise KitError("drain current does not rise with drain voltage")
    return EARLY_STEP / step


def characterise_corner(corner, folder, detector):
    folder = Path(folder) / corner.name
    deck, vectors = sweep_deck(corner)
    run_ngspice(deck, folder, "sweep")
    voltage, currents = read_sweep(folder / "sweep.txt", len(vectors))
    _, currents_low = read_sweep(folder / "sweep_low.txt", len(vectors))
    fits = []
    index = 0
    for kind, lengths in LENGTHS.items():
        for length in lengths:
            for bias in BIASES.get(kind, ("sat",)):
                current = currents[:, index]
                index += 1
                ratio = SWEEP_WIDTH / length
                drain = voltage if bias == "diode" else None
                try:
                    (is_square, slope, vt0), error = fit_device(voltage, current, ratio,
                                                                corner.ut, drain)
                except KitError as problem:
                    raise KitError(f"{kind} l={length:g} {bias} at {corner.name}: {problem}") from None
                fit = {"kind": kind, "length": length, "corner": corner.name,
                       "bias": bias, "is_square": is_square, "n": slope, "vt0": vt0,
                       "rms_error": error}
                if bias == "sat":
                    zero = int(np.argmin(np.abs(voltage)))
                    fit["ioff_square"] = float(current[zero] / ratio)
                    fit["early"] = early_voltage(current, currents_low[:, index - 1],
                                                 ratio, is_square)
                fits.append(fit)

    figures = run_ngspice(detector_deck(corner, *detector), folder, "detector")
    loads, wells = [], []
    for index in range(len(PHOTOCURRENTS)):
        try:
            loads.append(figures[f"load_{index}"])
            wells.append(figures[f"well_{index}"])
        except KeyError:
            raise KitError(f"detector run at {corner.name} printed no figure {index}") from None
    detector_fit = {"corner": corner.name, "width": detector[0], "length": detector[1],
                    "photocurrent": list(PHOTOCURRENTS), "load_current": loads,
                    "well_drop": wells}
    return fits, detector_fit


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(path, fits, detectors, limits_name):
    lines = ["# " + "=" * 76,
             "# devices.toml  EKV and photodetector fits of the SKY130 models",
             "# " + "=" * 76,
             f"# Generated by `dawnlog characterise` from ngspice sweeps at the corners of",
             f"# {limits_name}; do not edit. Currents per square in A, voltages in V.",
             ""]
    for fit in fits:
        lines.append("[[fit]]")
        for key in ("kind", "length", "corner", "bias", "is_square", "n", "vt0",
                    "ioff_square", "early", "rms_error"):
            if key in fit:
                value = fit[key]
                text = f'"{value}"' if isinstance(value, str) else f"{value:.6g}"
                lines.append(f"{key:<11} = {text}")
        lines.append("")
    for detector in detectors:
        lines.append("[[detector]]")
        lines.append(f'corner       = "{detector["corner"]}"')
        lines.append(f'width        = {detector["width"]:g}')
        lines.append(f'length       = {detector["length"]:g}')
        for key in ("photocurrent", "load_current", "well_drop"):
            values = ", ".join(f"{value:.6g}" for value in detector[key])
            lines.append(f"{key:<12} = [{values}]")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def characterise(corners, detector, folder, table, limits_name, workers=2):
    """One ngspice run at a time per worker, each corner in its own folder."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: characterise_corner(corner, folder, detector),
                                corners))
    fits, detectors = [], []
    for corner_fits, detector_fit in results:
        fits += corner_fits
        detectors.append(detector_fit)
    write_table(table, fits, detectors, limits_name)
    return fits, detectors
