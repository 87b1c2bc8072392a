"""Waveform measurements for the glow follower"""

from .errors import MeasureError, TooFewCycles
from .loop import dc_loop_gain_db, phase_margin, unity_crossing
from .spectrum import gain_phase, thd_percent, tone, wrap_phase
from .stats import sigma, worst
from .waveform import crossings, cycle_average, ripple_pp, settling_time, step_delay, whole_cycles
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "TooFewCycles",
    "crossings",
    "cycle_average",
    "dc_loop_gain_db",
    "gain_phase",
    "phase_margin",
    "read_wrdata",
    "ripple_pp",
    "settling_time",
    "sigma",
    "step_delay",
    "thd_percent",
    "tone",
    "unity_crossing",
    "whole_cycles",
    "worst",
    "wrap_phase",
]
