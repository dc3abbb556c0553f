"""Envelope detector: conversion of a carrier into a step, and the replica's threshold."""
import math

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import i0e

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The closed form below fits the det_pair transients within 0.3% from 40 to 80 mV at the
# three corners, so the model uses it, not a table. fit_slope_factor raises past FIT_LIMIT.
FIT_LIMIT = 0.03


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def log_i0(z):
    """ln I0(z) without overflow at large z."""
    return np.log(i0e(z)) + np.abs(z)


def conversion_step(amplitude, n, temp_c):
    """Source step of a follower with its body on its source, for a carrier of peak AMPLITUDE:
    n UT ln I0(A / (n UT))."""
    slope = n * thermal_voltage(temp_c)
    return slope * log_i0(np.asarray(amplitude, dtype=float) / slope)


def fit_slope_factor(amplitudes, steps, temp_c):
    """n that fits the measured steps, and the worst relative residual."""
    amplitudes, steps = np.asarray(amplitudes, dtype=float), np.asarray(steps, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != steps.shape:
        raise FitError("the fit needs two or more amplitudes, each with its step")
    if np.any(amplitudes <= 0) or np.any(steps <= 0) or not np.all(np.isfinite(steps)):
        raise FitError(f"steps {steps} at {amplitudes} must be positive")
    result = least_squares(lambda p: conversion_step(amplitudes, p[0], temp_c) / steps - 1.0, [1.5], bounds=(0.5, 5.0))
    n = float(result.x[0])
    residual = float(np.max(np.abs(conversion_step(amplitudes, n, temp_c) / steps - 1.0)))
    if residual > FIT_LIMIT:
        raise FitError(f"n UT ln I0(A / n UT) misses a measured step by {100 * residual:.1f}% (n = {n:.3f})")
    return n, residual


def amplitude_for_step(step, n, temp_c):
    """Carrier peak whose conversion gives STEP."""
    if step <= 0:
        raise FitError("a step must be positive")
    high = 10 * n * thermal_voltage(temp_c)
    while conversion_step(high, n, temp_c) < step:
        high *= 2
    return brentq(lambda amplitude: conversion_step(amplitude, n, temp_c) - step, 0.0, high, xtol=1e-9)


def width_ratio(main, replica, main_sinks, replica_sinks):
    """Current density of the main detector over the replica's: (W/I of the replica) / (W/I of the main).
    Each argument is (w, l, units); the sinks share one bias, so their currents go as units w / l."""
    def size(shape):
        _, w, l, units = shape
        return units * w / l
    return (size(replica) / size(replica_sinks)) / (size(main) / size(main_sinks))


def replica_slope_factor(gm_over_id, gmbs_over_gm, tap_share, temp_c):
    """n that a change of the replica's current density sees, so that a density ratio k moves the
    threshold by n UT ln k. At the operating point Vgs moves by ID/gm per neper of density. The
    replica's body sits on a tap TAP_SHARE of its Vgs above ref, so Vbs grows with Vgs and takes
    gmbs/gm of it back."""
    if gm_over_id <= 0 or gmbs_over_gm < 0 or not 0 <= tap_share < 1:
        raise FitError(f"no replica slope from gm/ID {gm_over_id}, gmbs/gm {gmbs_over_gm} and a tap at {tap_share}")
    return 1.0 / (gm_over_id * (1.0 + tap_share * gmbs_over_gm) * thermal_voltage(temp_c))


def ratio_step(n_replica, temp_c, old_ratio, new_ratio):
    """Threshold change when the replica ratio moves from OLD_RATIO to NEW_RATIO."""
    return n_replica * thermal_voltage(temp_c) * math.log(new_ratio / old_ratio)


def fbnet_loading(gm, rin):
    """Share of a detector's open-circuit step left at det: Rin to the OTA's virtual ground loads
    the follower's 1/gm."""
    if gm <= 0 or rin <= 0:
        raise FitError("the loading needs a positive gm and Rin")
    return gm * rin / (1 + gm * rin)
