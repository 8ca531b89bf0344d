"""Edge finder and eye on plain arrays"""

import numpy as np
import pytest

from monlvs import MeasurementError, check_periods, crossings, eye_width, phase_spread
from monlvs.eye import signal_eye

UI = 3.125e-9


def triangle():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 1.2, 1.2, 0.0])
    return time, values


def test_crossing_is_interpolated():
    time, values = triangle()
    assert crossings(time, values, 0.6) == pytest.approx([0.5e-9, 2.5e-9])
    assert crossings(time, values, 0.3) == pytest.approx([0.25e-9, 2.75e-9])


def test_crossing_direction():
    time, values = triangle()
    assert crossings(time, values, 0.6, direction=+1) == pytest.approx([0.5e-9])
    assert crossings(time, values, 0.6, direction=-1) == pytest.approx([2.5e-9])
    assert crossings(time, 1.2 - values, 0.6, direction=+1) == pytest.approx([2.5e-9])


def test_crossing_on_a_sample():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.6, 1.2])
    assert crossings(time, values, 0.6) == pytest.approx([1e-9])


def test_no_crossing():
    time = np.array([0.0, 1e-9])
    assert crossings(time, np.array([0.1, 0.2]), 0.6).size == 0


@pytest.mark.parametrize("phases, spread", [
    ([0.1, 0.2, 0.3], 0.2),
    ([0.3, 0.2, 0.1], 0.2),
    ([0.95, 0.05], 0.1),
    ([0.05, 0.95], 0.1),
    ([0.4, 0.4, 0.4], 0.0),
    ([0.5], 0.0),
])
def test_spread_in_both_orders(phases, spread):
    assert phase_spread(np.array(phases) * UI, UI) / UI == pytest.approx(spread, abs=1e-12)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no crossings"):
        phase_spread([], UI)


def alternating(first, second, count=40):
    grid = np.arange(count) * UI
    offsets = np.where(np.arange(count) % 2 == 0, first, second) * UI
    return grid, grid + offsets


@pytest.mark.parametrize("first, second, width", [
    (0.40, 0.55, 0.85),
    (0.55, 0.40, 0.85),
    (0.40, 0.45, 0.95),
    (0.45, 0.40, 0.95),
    (0.98, 0.03, 0.95),
    (0.03, 0.98, 0.95),
])
def test_eye_width(first, second, width):
    grid, times = alternating(first, second)
    eye = eye_width(times, grid, UI)
    assert eye.width_ui == pytest.approx(width, abs=1e-9)
    assert eye.spread_ui == pytest.approx(1 - width, abs=1e-9)
    assert eye.crossings == len(times)


def test_crossing_before_the_grid_fails():
    grid = np.arange(5) * UI + UI
    with pytest.raises(MeasurementError, match="before the first edge"):
        eye_width(np.array([0.5 * UI]), grid, UI)


def test_signal_eye_window():
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1]) * UI
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    grid = np.arange(4) * UI
    eye = signal_eye(time, values, 0.6, grid, UI, 0.5 * UI, 2.5 * UI)
    assert eye.crossings == 2
    assert eye.width_ui == pytest.approx(1.0)


@pytest.mark.parametrize("error, fails", [(0.09, False), (-0.09, False), (0.12, True), (-0.12, True)])
def test_clock_period(error, fails):
    edges = np.arange(10) * UI
    edges[6:] += error * UI
    if fails:
        with pytest.raises(MeasurementError, match="period"):
            check_periods(edges, UI, "clk")
    else:
        check_periods(edges, UI, "clk")
