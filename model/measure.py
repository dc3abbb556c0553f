"""Measurements on simulated waveforms: window averages, steps and slews."""
import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError("a waveform needs two or more points, with a value at each time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds nan or inf")
    return time, values


def window_average(time, values, start, stop):
    """Time average over [START, STOP], with the waveform interpolated at both ends."""
    time, values = _waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.3e} to {stop:.3e} s lies outside the run ({time[0]:.3e} to {time[-1]:.3e} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def step(time, values, before, after):
    """Average over the window AFTER less the average over the window BEFORE, each (start, stop)."""
    return window_average(time, values, *after) - window_average(time, values, *before)


def falling_slew(time, values, start, high, low):
    """Slope (V/s, positive) of a fall between the levels HIGH and LOW, first crossings after START."""
    time, values = _waveform(time, values)
    if high <= low:
        raise MeasureError("the upper level must lie above the lower one")

    def crossing(level):
        after = np.nonzero((time >= start) & (values <= level))[0]
        if after.size == 0 or after[0] == 0:
            raise MeasureError(f"the waveform never falls through {level:.4f} V after {start:.3e} s")
        k = after[0]
        return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])

    t_high, t_low = crossing(high), crossing(low)
    if t_low <= t_high:
        raise MeasureError("the fall is not monotonic between the two levels")
    return (high - low) / (t_low - t_high)
