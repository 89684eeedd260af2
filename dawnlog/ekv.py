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


def gate_voltage(current, is_square, slope, vt0, ut, ratio=1.0):
    """Inverse of drain_current: the gate-source voltage for a current."""
    ic = current / (is_square * ratio)
    return vt0 + slope * ut * 2.0 * math.log(math.expm1(math.sqrt(ic)))


def inversion_coefficient(current, is_square, ratio):
    return current / (is_square * ratio)


def transconductance(current, is_square, slope, ut, ratio):
    """gm from the EKV relation gm n UT / I = 2 / (1 + sqrt(1 + 4 IC))."""
    ic = inversion_coefficient(current, is_square, ratio)
    return current / (slope * ut) * 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * ic))


def saturation_voltage(current, is_square, ut, ratio):
    """Drain-source voltage for saturation, 2 UT sqrt(IC + 1/4) + 3 UT."""
    ic = inversion_coefficient(current, is_square, ratio)
    return 2.0 * ut * math.sqrt(ic + 0.25) + 3.0 * ut


def inversion_charge(current, is_square, slope, ut, ratio, cox_area):
    """Saturated channel charge magnitude, two thirds of n Cox UT q_i at the source."""
    ic = inversion_coefficient(current, is_square, ratio)
    qi = math.sqrt(1.0 + 4.0 * ic) - 1.0
    return 2.0 / 3.0 * slope * ut * cox_area * qi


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
