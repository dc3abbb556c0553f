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


def crossing(time, values, start, level, rising, stop=None):
    """First time after START (and before STOP) at which the waveform rises (or falls) through LEVEL,
    interpolated between the points on either side."""
    time, values = _waveform(time, values)
    beyond = values >= level if rising else values <= level
    window = (time >= start) & (time <= (time[-1] if stop is None else stop))
    after = np.nonzero(window & beyond)[0]
    direction = "rise" if rising else "fall"
    if after.size == 0 or after[0] == 0 or beyond[after[0] - 1]:
        raise MeasureError(f"the waveform does not {direction} through {level:.4f} V after {start:.3e} s"
                           + ("" if stop is None else f" and before {stop:.3e} s"))
    k = after[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def falling_slew(time, values, start, high, low):
    """Slope (V/s, positive) of a fall between the levels HIGH and LOW, first crossings after START."""
    time, values = _waveform(time, values)
    if high <= low:
        raise MeasureError("the upper level must lie above the lower one")
    t_high = crossing(time, values, start, high, rising=False)
    t_low = crossing(time, values, start, low, rising=False)
    if t_low <= t_high:
        raise MeasureError("the fall is not monotonic between the two levels")
    return (high - low) / (t_low - t_high)


def stretch(time, values, on, off, stop):
    """How much longer than the burst from ON to OFF the waveform stays above zero: the delay of its
    fall after OFF less the delay of its rise after ON. The fall must come before STOP."""
    rise = crossing(time, values, on, 0.0, rising=True, stop=off)
    fall = crossing(time, values, off, 0.0, rising=False, stop=stop)
    return (fall - off) - (rise - on)
