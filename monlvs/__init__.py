"""Monlvs link measurement"""

from .waveform import MeasurementError, Waveform, read_waveform
from .edges import crossings, rising_edges, sample, check_periods
from .eye import Eye, crossing_phases, phase_spread, eye_width

__all__ = [
    "MeasurementError",
    "Waveform",
    "read_waveform",
    "crossings",
    "rising_edges",
    "sample",
    "check_periods",
    "Eye",
    "crossing_phases",
    "phase_spread",
    "eye_width",
]
