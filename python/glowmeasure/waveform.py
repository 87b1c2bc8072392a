"""Time-domain measurements"""

import numpy as np

from . import _checks
from .errors import MeasureError, TooFewCycles

EDGES = ("rise", "fall", "both")


def _interpolate_time(time, values, index, level):
    step = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step


def _windowed(time, values, start, stop):
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)])
    )
    return window_time, window_values


def _last_pass(passes, flips):
    return passes[np.searchsorted(passes, flips - 1, side="right") - 1]


def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def crossings(t, x, level, edge, hysteresis=0.0):
    """Return the times where x crosses level, linearly interpolated.

    edge is "rise", "fall" or "both". With hysteresis > 0 an edge counts only
    once x has gone from beyond level - hysteresis to beyond level + hysteresis
    (or back for a fall), and its time is the last pass through level on the way.
    Rise and fall then alternate strictly.
    """
    time, values = _checks.waveform(t, x, "x")
    level = _checks.finite_number(level, "level")
    hysteresis = _checks.finite_number(hysteresis, "hysteresis")
    if hysteresis < 0.0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis!r}")
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")

    # Track the Schmitt state, unknown until a threshold is passed
    marks = np.zeros(values.size, dtype=int)
    marks[values >= level + hysteresis] = 1
    marks[values < level - hysteresis] = -1
    last_mark = np.maximum.accumulate(np.where(marks != 0, np.arange(values.size), 0))
    state = marks[last_mark]

    # Find the state flips
    before, after = state[:-1], state[1:]
    rise_flips = np.flatnonzero((before == -1) & (after == 1)) + 1
    fall_flips = np.flatnonzero((before == 1) & (after == -1)) + 1

    # Place each flip at the last pass through level before it
    up_passes = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    down_passes = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    rises = [
        _interpolate_time(time, values, index, level)
        for index in _last_pass(up_passes, rise_flips)
    ]
    falls = [
        _interpolate_time(time, values, index, level)
        for index in _last_pass(down_passes, fall_flips)
    ]

    # Return the requested edges
    if edge == "rise":
        return np.array(rises, dtype=float)
    if edge == "fall":
        return np.array(falls, dtype=float)
    return np.sort(np.array(rises + falls, dtype=float))


def whole_cycles(t, x, level, start, stop, min_cycles=3, hysteresis=0.0):
    """Return (t0, t1, cycles) spanning whole cycles of x inside [start, stop].

    t0 and t1 are the first and last rising crossings of level in the window,
    and cycles is the number of periods between them.
    """
    time, values = _checks.waveform(t, x, "x")
    start, stop = _checks.window(time, start, stop)
    if int(min_cycles) != min_cycles or min_cycles < 1:
        raise MeasureError(f"min_cycles must be a positive integer, got {min_cycles!r}")

    rises = crossings(time, values, level, "rise", hysteresis)
    rises = rises[(rises >= start) & (rises <= stop)]
    cycles = rises.size - 1
    if cycles < min_cycles:
        raise TooFewCycles(
            f"{max(cycles, 0)} whole cycle(s) through level {level!r} in "
            f"[{start!r}, {stop!r}], at least {min_cycles} needed"
        )
    return float(rises[0]), float(rises[-1]), int(cycles)


def _first_edge(time, values, name, level, edge, begin, stop):
    passes = crossings(time, values, level, edge)
    passes = passes[(passes >= begin) & (passes <= stop)]
    if passes.size == 0:
        raise MeasureError(f"{name} has no {edge} crossing of {level!r} in [{begin!r}, {stop!r}]")

    # Require the far side of level at stop, so a glitch the wrong way is no edge
    end = float(np.interp(stop, time, values))
    if (end - level) * (1.0 if edge == "rise" else -1.0) <= 0.0:
        raise MeasureError(f"{name} ends at {end!r} after its {edge} crossing of {level!r}, on the near side")
    return float(passes[0])


def step_delay(t, cause, effect, levels, edges, start, stop):
    """Return the time from the first crossing of cause in [start, stop] to the next crossing of effect.

    levels and edges are (cause, effect) pairs; each edge is "rise" or "fall".
    Both nodes must end the window beyond their levels.
    """
    time, cause_values = _checks.waveform(t, cause, "cause")
    _, effect_values = _checks.waveform(time, effect, "effect")
    start, stop = _checks.window(time, start, stop)
    if len(levels) != 2 or len(edges) != 2:
        raise MeasureError(f"levels and edges must be pairs, got {levels!r} and {edges!r}")
    cause_level, effect_level = (_checks.finite_number(level, "level") for level in levels)
    for edge in edges:
        if edge not in ("rise", "fall"):
            raise MeasureError(f"edge must be rise or fall, got {edge!r}")

    begin = _first_edge(time, cause_values, "cause", cause_level, edges[0], start, stop)
    end = _first_edge(time, effect_values, "effect", effect_level, edges[1], begin, stop)
    return end - begin


def cycle_average(t, y, t0, t1):
    """Return the time average of y over [t0, t1] by the trapezoidal rule."""
    time, values = _checks.waveform(t, y)
    start, stop = _checks.window(time, t0, t1)
    window_time, window_values = _windowed(time, values, start, stop)
    return _integral(window_time, window_values) / (stop - start)


def ripple_pp(t, y, t0, t1):
    """Return the peak-to-peak excursion of y within [t0, t1]."""
    time, values = _checks.waveform(t, y)
    start, stop = _checks.window(time, t0, t1)
    _, window_values = _windowed(time, values, start, stop)
    return float(window_values.max() - window_values.min())


def settling_time(t, y, final, tol, t_ref):
    """Return the time from t_ref until y enters |y - final| <= tol for good.

    The entry into the band is linearly interpolated. The result is 0 when y
    is in band from t_ref on.
    """
    time, values = _checks.waveform(t, y)
    final = _checks.finite_number(final, "final")
    tol = _checks.positive_number(tol, "tol")
    t_ref = _checks.finite_number(t_ref, "t_ref")
    if t_ref < time[0] or t_ref >= time[-1]:
        raise MeasureError(
            f"t_ref {t_ref!r} lies outside the record [{time[0]!r}, {time[-1]!r})"
        )
    window_time, window_values = _windowed(time, values, t_ref, time[-1])

    # Require the final sample in band
    error = window_values - final
    outside = np.abs(error) > tol
    if outside[-1]:
        raise MeasureError(
            f"y ends at {window_values[-1]!r}, outside {final!r} +- {tol!r}, so it never settles"
        )
    if not outside.any():
        return 0.0

    # Interpolate the last entry into the band
    index = np.flatnonzero(outside)[-1]
    edge = final + tol if error[index] > 0.0 else final - tol
    return float(_interpolate_time(window_time, window_values, index, edge) - t_ref)
