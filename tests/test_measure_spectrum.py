"""Tone and gain-phase tests"""

import numpy as np
import pytest

from glowmeasure import MeasureError, gain_phase, tone, wrap_phase

FREQ = 1e6
PERIOD = 1 / FREQ


def jittered_grid(start, stop, count, seed=2):
    grid = np.linspace(start, stop, count)
    step = grid[1] - grid[0]
    rng = np.random.default_rng(seed)
    grid[1:-1] += rng.uniform(-0.4, 0.4, count - 2) * step
    return grid


@pytest.mark.parametrize("phase_deg", [30.0, 150.0, -100.0])
def test_tone_of_sine(phase_deg):
    t = jittered_grid(0.0, 6 * PERIOD, 3001)
    y = 0.25 + 0.4 * np.sin(2 * np.pi * FREQ * t + np.radians(phase_deg))

    amplitude = tone(t, y, FREQ, 1.3 * PERIOD, 5.3 * PERIOD)

    assert abs(amplitude) == pytest.approx(0.4, rel=1e-4)
    expected = np.angle(np.exp(1j * np.radians(phase_deg - 90.0)), deg=True)
    assert np.angle(amplitude, deg=True) == pytest.approx(expected, abs=0.01)


def test_tone_ignores_other_harmonics_and_ripple():
    t = jittered_grid(0.0, 4 * PERIOD, 40001)
    y = (
        np.cos(2 * np.pi * FREQ * t)
        + 0.3 * np.sin(2 * np.pi * 2 * FREQ * t)
        + 0.2 * np.sin(2 * np.pi * 97.3 * FREQ * t)
    )

    amplitude = tone(t, y, FREQ, 0.0, 4 * PERIOD)

    assert amplitude.real == pytest.approx(1.0, abs=2e-3)
    assert amplitude.imag == pytest.approx(0.0, abs=2e-3)


def test_tone_needs_whole_periods():
    t = np.linspace(0.0, 4 * PERIOD, 401)
    y = np.sin(2 * np.pi * FREQ * t)

    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, y, FREQ, 0.0, 2.5 * PERIOD)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, y, FREQ, 0.0, 2 * PERIOD * (1 + 1e-5))


def test_tone_window_outside_record():
    t = np.linspace(0.0, 4 * PERIOD, 401)

    with pytest.raises(MeasureError, match="outside the record"):
        tone(t, np.sin(2 * np.pi * FREQ * t), FREQ, PERIOD, 5 * PERIOD)


@pytest.mark.parametrize(
    "gain, delay_periods, expected_phase",
    [(0.5, 0.125, -45.0), (2.0, 0.625, -225.0), (3.0, 0.0, 0.0)],
)
def test_gain_phase_of_delayed_copy(gain, delay_periods, expected_phase):
    t = jittered_grid(0.0, 5 * PERIOD, 4001)
    vd = 1e-3 * np.sin(2 * np.pi * FREQ * t + 0.7)
    out = gain * 1e-3 * np.sin(2 * np.pi * FREQ * (t - delay_periods * PERIOD) + 0.7)

    magnitude, phase = gain_phase(t, out, vd, FREQ, PERIOD, 4 * PERIOD)

    assert magnitude == pytest.approx(gain, rel=1e-4)
    assert phase == pytest.approx(expected_phase, abs=0.01)
    assert -360.0 < phase <= 0.0


def test_gain_phase_of_inverted_copy():
    t = jittered_grid(0.0, 3 * PERIOD, 3001)
    vd = np.sin(2 * np.pi * FREQ * t)

    magnitude, phase = gain_phase(t, -2.0 * vd, vd, FREQ, 0.0, 3 * PERIOD)

    assert magnitude == pytest.approx(2.0, rel=1e-4)
    assert phase == pytest.approx(-180.0, abs=0.01)


def test_gain_phase_without_input_tone():
    t = np.linspace(0.0, 2 * PERIOD, 201)

    with pytest.raises(MeasureError, match="vd holds no tone"):
        gain_phase(t, np.sin(2 * np.pi * FREQ * t), np.zeros_like(t), FREQ, 0.0, 2 * PERIOD)


@pytest.mark.parametrize(
    "phase, wrapped",
    [(0.0, 0.0), (10.0, -350.0), (-10.0, -10.0), (-360.0, 0.0), (360.0, 0.0), (-370.0, -10.0), (1e-14, 0.0)],
)
def test_wrap_phase(phase, wrapped):
    assert wrap_phase(phase) == pytest.approx(wrapped, abs=1e-9)
    assert -360.0 < wrap_phase(phase) <= 0.0
