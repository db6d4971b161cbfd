import numpy as np

LSB = 1.0 / 1024
BAND = 0.5 * LSB


def crossings(time, signal, rising):
    """Instants at which signal crosses half its swing in the given direction, interpolated."""
    level = 0.5 * (np.max(signal) + np.min(signal))
    above = signal > level
    edges = [k for k in np.nonzero(above[1:] != above[:-1])[0] if above[k + 1] == rising]
    return np.array([time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
                     for k in edges])


def last_outside(time, signal, start, end, target, band=BAND):
    """The last point in [start, end] where signal lies more than band from target, or start."""
    window = (time >= start) & (time <= end)
    outside = np.nonzero(np.abs(signal[window] - target) > band)[0]
    return float(time[window][outside[-1]]) if len(outside) else start
