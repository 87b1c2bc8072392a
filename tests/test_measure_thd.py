"""Harmonic distortion tests"""

import math

import numpy as np
import pytest

from glowmeasure import MeasureError, thd_percent

FREQ = 100.0
PERIOD = 1 / FREQ


def grid(periods, count=20001, seed=5):
    t = np.linspace(0.0, periods * PERIOD, count)
    step = t[1] - t[0]
    t[1:-1] += np.random.default_rng(seed).uniform(-0.3, 0.3, count - 2) * step
    return t


def test_pure_sine_has_no_distortion():
    t = grid(4)
    y = 0.6 + 0.25 * np.sin(2 * np.pi * FREQ * t)

    assert thd_percent(t, y, FREQ, PERIOD, 4 * PERIOD) == pytest.approx(0.0, abs=1e-4)


def test_known_harmonics():
    t = grid(4)
    y = (0.25 * np.sin(2 * np.pi * FREQ * t) + 2e-3 * np.sin(2 * np.pi * 2 * FREQ * t + 0.4)
         + 1.5e-3 * np.cos(2 * np.pi * 3 * FREQ * t) + 0.5e-3 * np.sin(2 * np.pi * 9 * FREQ * t))

    expected = 100 * math.sqrt(2e-3 ** 2 + 1.5e-3 ** 2 + 0.5e-3 ** 2) / 0.25
    assert thd_percent(t, y, FREQ, 0.0, 3 * PERIOD) == pytest.approx(expected, rel=1e-3)


def test_harmonics_beyond_the_ninth_are_left_out():
    t = grid(3, count=60001)
    y = np.sin(2 * np.pi * FREQ * t) + 0.1 * np.sin(2 * np.pi * 10 * FREQ * t)

    assert thd_percent(t, y, FREQ, 0.0, 3 * PERIOD) == pytest.approx(0.0, abs=1e-3)


def test_window_of_partial_periods_fails():
    t = grid(4)
    y = np.sin(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="whole number"):
        thd_percent(t, y, FREQ, 0.0, 2.5 * PERIOD)


def test_no_fundamental_fails():
    t = grid(3)
    y = 0.1 * np.sin(2 * np.pi * 2 * FREQ * t)

    with pytest.raises(MeasureError, match="no tone"):
        thd_percent(t, y, FREQ, 0.0, 3 * PERIOD)


def test_first_harmonic_in_the_list_fails():
    t = grid(3)
    y = np.sin(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="2 or more"):
        thd_percent(t, y, FREQ, 0.0, 3 * PERIOD, harmonics=range(1, 4))


def test_garbled_samples_fail():
    t = grid(3)
    y = np.sin(2 * np.pi * FREQ * t)
    y[100] = np.nan

    with pytest.raises(MeasureError):
        thd_percent(t, y, FREQ, 0.0, 3 * PERIOD)
