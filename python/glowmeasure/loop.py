"""Loop gain results"""

import math

import numpy as np

from . import _checks
from .errors import MeasureError
from .spectrum import wrap_phase


def unity_crossing(freqs, mags, phases_deg):
    """Return (f_unity, phase_deg) where |H| falls through 1.

    The points are sorted by frequency. f_unity comes from log-log
    interpolation of |H| against f, and the phase from linear interpolation
    against log f. The phase of the bracketing pair is unwrapped before the
    interpolation and the result is wrapped into (-360, 0].
    """
    frequency = _checks.finite_vector(freqs, "freqs", min_length=2)
    magnitude = _checks.finite_vector(mags, "mags", min_length=2)
    phase = _checks.finite_vector(phases_deg, "phases_deg", min_length=2)
    if not frequency.size == magnitude.size == phase.size:
        raise MeasureError(
            f"freqs, mags and phases_deg hold {frequency.size}, {magnitude.size} "
            f"and {phase.size} points"
        )
    if (frequency <= 0.0).any():
        raise MeasureError("freqs must all be positive")
    if (magnitude <= 0.0).any():
        raise MeasureError("mags must all be positive for log interpolation")

    # Sort by frequency
    order = np.argsort(frequency, kind="stable")
    frequency, magnitude, phase = frequency[order], magnitude[order], phase[order]
    repeated = np.flatnonzero(np.diff(frequency) == 0.0)
    if repeated.size:
        raise MeasureError(f"frequency {frequency[repeated[0]]!r} Hz is given twice")

    # Find the single pass through unity
    above = magnitude >= 1.0
    passes = np.flatnonzero(above[:-1] != above[1:])
    if passes.size == 0:
        side = "above" if above[0] else "below"
        raise MeasureError(
            f"|H| stays {side} 1 from {frequency[0]!r} to {frequency[-1]!r} Hz, "
            "no unity crossing is bracketed"
        )
    if passes.size > 1:
        where = ", ".join(f"{frequency[index]:.6g}" for index in passes)
        raise MeasureError(f"|H| crosses 1 {passes.size} times (after {where} Hz)")
    index = passes[0]
    if not above[index]:
        raise MeasureError(
            f"|H| rises through 1 between {frequency[index]!r} and "
            f"{frequency[index + 1]!r} Hz instead of falling"
        )

    # Interpolate log |H| against log f
    log_low, log_high = math.log(frequency[index]), math.log(frequency[index + 1])
    gain_low, gain_high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    fraction = gain_low / (gain_low - gain_high)
    f_unity = math.exp(log_low + fraction * (log_high - log_low))

    # Interpolate the unwrapped phase
    step = phase[index + 1] - phase[index]
    step -= 360.0 * round(step / 360.0)
    phase_unity = wrap_phase(phase[index] + fraction * step)
    return f_unity, phase_unity


def phase_margin(phase_at_unity_deg):
    """Return the phase margin in degrees, 180 + phase at unity."""
    return 180.0 + _checks.finite_number(phase_at_unity_deg, "phase_at_unity_deg")


def dc_loop_gain_db(out_low, out_high, vd_low, vd_high):
    """Return 20 log10 of (out_high - out_low) / (vd_high - vd_low).

    vd is the differential input inp - inn at the pins, and each level is an
    average over whole cycles. A gain at or below zero means the loop sign
    is wrong.
    """
    out_low = _checks.finite_number(out_low, "out_low")
    out_high = _checks.finite_number(out_high, "out_high")
    vd_low = _checks.finite_number(vd_low, "vd_low")
    vd_high = _checks.finite_number(vd_high, "vd_high")
    if vd_high == vd_low:
        raise MeasureError(f"input levels are equal (vd_low = vd_high = {vd_low!r} V)")
    if out_high == out_low:
        raise MeasureError(f"output levels are equal (out_low = out_high = {out_low!r} V)")

    gain = (out_high - out_low) / (vd_high - vd_low)
    if gain <= 0.0:
        raise MeasureError(
            f"loop gain is negative ({gain:.6g} V/V), the loop sign is wrong: "
            f"output moves {out_high - out_low:+.6g} V for {vd_high - vd_low:+.6g} V at the input"
        )
    return 20.0 * math.log10(gain)
