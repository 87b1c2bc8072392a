"""Single-tone measurements"""

import math

import numpy as np

from . import _checks
from .errors import MeasureError
from .waveform import _windowed

PERIOD_TOLERANCE = 1e-6
SERIES_LIMIT = 0.05
SERIES_TERMS = 10


def wrap_phase(phase_deg):
    """Wrap a phase in degrees into (-360, 0]."""
    phase = _checks.finite_number(phase_deg, "phase")
    wrapped = phase - 360.0 * math.ceil(phase / 360.0)
    if wrapped <= -360.0:
        wrapped += 360.0
    return wrapped


def _segment_weights(theta):
    # Weights of the two segment ends in the integral of a linear piece times
    # exp(-j theta s) over s in [0, 1]. Short segments use the Taylor series
    # because the closed form cancels badly there.
    first = np.empty(theta.size, dtype=complex)
    second = np.empty(theta.size, dtype=complex)
    short = np.abs(theta) < SERIES_LIMIT

    # Sum the series for short segments
    argument = -1j * theta[short]
    power = np.ones(argument.size, dtype=complex)
    zeroth = np.zeros(argument.size, dtype=complex)
    linear = np.zeros(argument.size, dtype=complex)
    factorial = 1.0
    for order in range(SERIES_TERMS):
        zeroth += power / (factorial * (order + 1))
        linear += power / (factorial * (order + 2))
        power = power * argument
        factorial *= order + 1
    first[short] = zeroth - linear
    second[short] = linear

    # Use the closed form elsewhere
    exponent = 1j * theta[~short]
    decay = np.exp(-exponent)
    zeroth = (1.0 - decay) / exponent
    linear = (1.0 - decay * (1.0 + exponent)) / exponent**2
    first[~short] = zeroth - linear
    second[~short] = linear
    return first, second


def tone(t, y, freq, t0, t1):
    """Return the complex amplitude (2/T) * integral of y exp(-j 2 pi f t) dt over [t0, t1].

    y is taken as piecewise linear between samples and the integral is exact
    for that shape, so fast ripple does not alias into the result. The window
    must hold a whole number of periods within 1e-6 relative. A sine
    A sin(2 pi f t + phi) gives magnitude A and angle phi - 90 degrees.
    """
    time, values = _checks.waveform(t, y)
    freq = _checks.positive_number(freq, "freq")
    start, stop = _checks.window(time, t0, t1)

    # Check for whole periods
    periods = (stop - start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasureError(
            f"window [{start!r}, {stop!r}] holds {periods:.9g} periods of {freq!r} Hz, "
            "not a whole number"
        )

    # Integrate segment by segment
    window_time, window_values = _windowed(time, values, start, stop)
    steps = np.diff(window_time)
    theta = 2.0 * math.pi * freq * steps
    first, second = _segment_weights(theta)
    rotation = np.exp(-2j * math.pi * np.mod(freq * window_time[:-1], 1.0))
    integral = np.sum(steps * rotation * (window_values[:-1] * first + window_values[1:] * second))
    return complex(2.0 * integral / (stop - start))


def gain_phase(t, out, vd, freq, t0, t1):
    """Return (magnitude, phase_deg) of tone(out) / tone(vd), phase in (-360, 0]."""
    output_tone = tone(t, out, freq, t0, t1)
    input_tone = tone(t, vd, freq, t0, t1)
    if input_tone == 0.0:
        raise MeasureError(f"vd holds no tone at {freq!r} Hz, the ratio is undefined")
    if output_tone == 0.0:
        raise MeasureError(f"out holds no tone at {freq!r} Hz, the phase is undefined")
    ratio = output_tone / input_tone
    return abs(ratio), wrap_phase(math.degrees(math.atan2(ratio.imag, ratio.real)))


def thd_percent(t, y, freq, t0, t1, harmonics=range(2, 10)):
    """Return the total harmonic distortion of y in percent of its fundamental.

    Each harmonic is taken with tone() over the same window, which must hold a
    whole number of periods of freq. THD is the root sum of squares of the
    harmonics over the fundamental.
    """
    orders = [int(order) for order in harmonics]
    if not orders or min(orders) < 2:
        raise MeasureError(f"harmonic orders must be 2 or more, got {orders}")
    fundamental = abs(tone(t, y, freq, t0, t1))
    swing = float(np.ptp(np.asarray(y, dtype=float)))
    if fundamental <= 1e-6 * swing:
        raise MeasureError(f"y holds no tone at {freq!r} Hz, the distortion is undefined")
    power = sum(abs(tone(t, y, order * freq, t0, t1)) ** 2 for order in orders)
    return 100.0 * math.sqrt(power) / fundamental
