"""Edges and sampling"""

import numpy as np

from .waveform import MeasurementError


def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated.

    direction is +1 for upward crossings only, -1 for downward only and 0
    for both. A sample exactly at level counts as above it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    change = above[1:] != above[:-1]
    if direction > 0:
        change &= above[1:]
    elif direction < 0:
        change &= ~above[1:]
    index = np.nonzero(change)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values, level):
    return crossings(time, values, level, direction=+1)


def sample(time, values, instants, name="signal"):
    """Linearly interpolated values at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(f"{name} is read outside the waveform's time span")
    return np.interp(instants, time, values)


def check_periods(edges, ui, name, tolerance=0.1):
    """Refuse a clock whose period differs from ui by more than tolerance."""
    periods = np.diff(edges)
    bad = np.nonzero(np.abs(periods - ui) > tolerance * ui)[0]
    if bad.size:
        index = int(bad[0])
        raise MeasurementError(
            f"{name} period of {periods[index] * 1e9:.4g} ns at {edges[index + 1] * 1e9:.4g} ns"
            f" is more than {tolerance:.0%} away from the UI of {ui * 1e9:.4g} ns")
