# ============================================================================
# ekv.py  All-region EKV device model
# ============================================================================

import math

import numpy as np


def interpolation(x):
    """ln^2(1 + e^(x/2)), the EKV forward current for a normalised overdrive x."""
    return np.logaddexp(0.0, np.asarray(x) / 2.0) ** 2


def drain_current(vgs, is_square, slope, vt0, ut, ratio=1.0, vds=None):
    """Drain current for gate-source and drain-source voltages (magnitudes)."""
    pinch = (np.asarray(vgs) - vt0) / slope
    forward = interpolation(pinch / ut)
    if vds is None:
        return is_square * ratio * forward
    return is_square * ratio * (forward - interpolation((pinch - np.asarray(vds)) / ut))


REGIONS      = ("weak", "moderate", "strong")
WEAK_LEVEL   = 0.1                       # IC below which inversion is weak
STRONG_LEVEL = 10.0                      # IC above which inversion is strong


def region(level):
    """Region name of an inversion coefficient, or of each in an array."""
    names = np.where(np.asarray(level) < WEAK_LEVEL, REGIONS[0],
                     np.where(np.asarray(level) <= STRONG_LEVEL, REGIONS[1], REGIONS[2]))
    return str(names) if names.ndim == 0 else names


def level_from_efficiency(efficiency):
    """Inversion coefficient from gm n UT / I, which is 2 / (1 + sqrt(1 + 4 IC))."""
    efficiency = min(efficiency, 1.0)
    return ((2.0 / efficiency - 1.0) ** 2 - 1.0) / 4.0


def saturation_voltage(ic, ut):
    """Drain-source voltage for saturation, 2 UT sqrt(IC + 1/4) + 3 UT."""
    return 2.0 * ut * math.sqrt(ic + 0.25) + 3.0 * ut


def inversion_charge(ic, slope, ut, cox_area):
    """Saturated channel charge magnitude, two thirds of n Cox UT q_i at the source."""
    qi = math.sqrt(1.0 + 4.0 * ic) - 1.0
    return 2.0 / 3.0 * slope * ut * cox_area * qi


# ----------------------------------------------------------------------------
# Bias-dependent model
# ----------------------------------------------------------------------------
#
# The specific current per square, the slope factor and the threshold each
# take a value at every drain node, joined linearly, plus a body term, its
# square and its product with the drain voltage. A sum of steps in the forward
# overdrive, itself moving with drain and body bias, corrects the EKV shape in
# moderate and strong inversion, where the kit's BSIM4 bins leave it.

BODY_POTENTIAL = 0.8                     # V, inside the square root of the body term
DRAIN_NODES    = (0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4, 1.98)            # V
BODY_TERMS     = ("body", "body_squared", "body_drain")
SHAPE_CENTRES  = (-2.0, 1.0, 4.0, 8.0, 13.0, 19.0, 27.0, 37.0, 50.0)
SHAPE_WIDTHS   = (1.5, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)
SHAPE_SETS     = ("shape", "shape_drain", "shape_body")
TERM_COUNT     = len(DRAIN_NODES) + len(BODY_TERMS)


def body_term(vsb):
    return np.sqrt(BODY_POTENTIAL + np.asarray(vsb, dtype=float)) - math.sqrt(BODY_POTENTIAL)


def terms(vds, vsb):
    """The model's terms at drain-source and source-body voltages, one row each."""
    vds, vsb = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))
    nodes = np.asarray(DRAIN_NODES)
    rows = np.zeros((TERM_COUNT,) + vds.shape)
    # One hat per drain node, flat beyond the first and last
    for index in range(len(nodes)):
        rows[index] = np.interp(vds, nodes, np.eye(len(nodes))[index])
    body = body_term(vsb)
    rows[len(nodes)] = body
    rows[len(nodes) + 1] = body * body
    rows[len(nodes) + 2] = body * vds
    return rows


def log_interpolation(x):
    """ln F(x), exact far into weak inversion where F underflows."""
    half = np.asarray(x, dtype=float) / 2.0
    with np.errstate(divide="ignore"):
        return 2.0 * np.where(half < -30.0, half, np.log(np.logaddexp(0.0, np.maximum(half, -30.0))))


def steps(overdrive):
    overdrive = np.asarray(overdrive, dtype=float)
    return 0.5 * (1.0 + np.tanh((overdrive[..., None] - np.asarray(SHAPE_CENTRES))
                                / (2.0 * np.asarray(SHAPE_WIDTHS))))


def shape(weights, overdrive, vds, vsb):
    """Log correction of the EKV curve; weights hold one row per shape set."""
    weights = np.asarray(weights, dtype=float).reshape(len(SHAPE_SETS), -1)
    levels = steps(overdrive) @ weights.T
    return (levels[..., 0] + levels[..., 1] * np.asarray(vds, dtype=float)
            + levels[..., 2] * body_term(vsb))


def bias_parameters(coefficients, vds, vsb):
    """ln(specific current per square), slope factor and threshold at a bias."""
    rows = terms(vds, vsb)
    coefficients = np.asarray(coefficients, dtype=float)
    values = np.tensordot(coefficients, rows, axes=(1, 0))
    return values[0], values[1], values[2]


def log_current_square(coefficients, weights, vgs, vds, vsb, ut):
    """ln of the drain current per square for vds >= 0, magnitudes for a pfet."""
    vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, dtype=float),
                                        np.asarray(vds, dtype=float),
                                        np.asarray(vsb, dtype=float))
    log_is, slope, threshold = bias_parameters(coefficients, vds, vsb)
    forward = (vgs - threshold) / (slope * ut)
    log_forward = log_interpolation(forward)
    log_reverse = log_interpolation(forward - vds / ut)
    # ln(F(xf) - F(xr)), kept finite as vds falls to zero
    with np.errstate(divide="ignore"):
        difference = log_forward + np.log(-np.expm1(np.minimum(log_reverse - log_forward, 0.0)))
    return log_is + shape(weights, forward, vds, vsb) + difference


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(vgs, current_square, ut, vds=None):
    """Least squares in ln I over (n, vt0), with ln is_square solved exactly."""
    vgs = np.asarray(vgs, dtype=float)
    log_current = np.log(np.asarray(current_square, dtype=float))

    def best(slopes, thresholds):
        with np.errstate(invalid="ignore", divide="ignore"):
            return search(slopes, thresholds)

    def search(slopes, thresholds):
        slope = slopes[:, None, None]
        vt0 = thresholds[None, :, None]
        model = np.log(drain_current(vgs[None, None, :], 1.0, slope, vt0, ut,
                                     vds=None if vds is None else vds[None, None, :]))
        offset = np.mean(log_current - model, axis=2)
        residual = np.mean((log_current - model - offset[:, :, None]) ** 2, axis=2)
        residual = np.where(np.isfinite(residual), residual, np.inf)
        i, j = np.unravel_index(np.argmin(residual), residual.shape)
        return slopes[i], thresholds[j], math.exp(offset[i, j])

    slope, vt0, _ = best(np.arange(1.0, 2.5, 0.01), np.arange(-0.3, 1.5, 0.005))
    slope, vt0, is_square = best(np.arange(slope - 0.01, slope + 0.01, 0.0005),
                                 np.arange(vt0 - 0.005, vt0 + 0.005, 0.0002))
    return float(is_square), float(slope), float(vt0)
