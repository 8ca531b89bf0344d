"""Eye width from threshold crossings"""

from dataclasses import dataclass

import numpy as np

from .edges import crossings as find_crossings
from .waveform import MeasurementError


@dataclass
class Eye:
    width_ui: float
    spread_ui: float
    crossings: int


def crossing_phases(crossing_times, grid, ui):
    """Phase of each crossing modulo ui, against the last grid edge before it."""
    crossing_times = np.asarray(crossing_times, dtype=float)
    grid = np.asarray(grid, dtype=float)
    index = np.searchsorted(grid, crossing_times, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("a crossing lies before the first edge of the clock grid")
    return np.mod(crossing_times - grid[index], ui)


def phase_spread(phases, ui):
    """Smallest arc of the circle of length ui that holds every phase."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), ui))
    if phases.size == 0:
        raise MeasurementError("no crossings, so there is no eye to measure")
    gaps = np.diff(phases)
    wrap = phases[0] + ui - phases[-1]
    largest = max(float(gaps.max(initial=0.0)), float(wrap))
    return max(ui - largest, 0.0)


def eye_width(crossing_times, grid, ui):
    """Eye width in UI of the given crossings about a clock grid."""
    phases = crossing_phases(crossing_times, grid, ui)
    spread = phase_spread(phases, ui)
    return Eye(width_ui=1.0 - spread / ui, spread_ui=spread / ui, crossings=len(phases))


def signal_eye(time, values, level, grid, ui, start, stop):
    """Eye of one waveform's crossings of level between start and stop."""
    times = find_crossings(time, values, level)
    times = times[(times >= start) & (times <= stop)]
    return eye_width(times, grid, ui)
