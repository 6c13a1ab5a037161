"""Canlume waveform measurements"""

from .edges import crossings, window_frequency
from .loop import lock_error, phase_error_series, ripple_windows, settling, spur_dbc, spur_floor, spur_windows, static_phase
from .power import average_power
from .pump import mismatch_pct
from .table import read_table
from .vco import band_figures, kvco

__all__ = [
    "average_power",
    "band_figures",
    "crossings",
    "kvco",
    "lock_error",
    "mismatch_pct",
    "phase_error_series",
    "ripple_windows",
    "read_table",
    "settling",
    "spur_dbc",
    "spur_floor",
    "spur_windows",
    "static_phase",
    "window_frequency",
]
