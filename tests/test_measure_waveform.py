"""Time-domain measurement tests"""

import numpy as np
import pytest

from glowmeasure import (
    MeasureError,
    TooFewCycles,
    crossings,
    cycle_average,
    ripple_pp,
    settling_time,
    whole_cycles,
)

PERIOD = 1e-6
DUTY = 0.3
EDGE = 10e-9


def jittered_grid(stop, count, seed=1):
    grid = np.linspace(0.0, stop, count)
    step = grid[1] - grid[0]
    rng = np.random.default_rng(seed)
    grid[1:-1] += rng.uniform(-0.4, 0.4, count - 2) * step
    return grid


def square_wave(periods):
    # Build trapezoid corners of a 0 V to 1 V pulse train
    corners_t, corners_x = [], []
    for cycle in range(periods):
        start = cycle * PERIOD
        corners_t += [start, start + EDGE, start + DUTY * PERIOD, start + DUTY * PERIOD + EDGE]
        corners_x += [0.0, 1.0, 1.0, 0.0]
    corners_t.append(periods * PERIOD)
    corners_x.append(0.0)
    return np.array(corners_t), np.array(corners_x)


def test_square_rise_and_fall():
    t, x = square_wave(5)

    rises = crossings(t, x, 0.5, "rise")
    falls = crossings(t, x, 0.5, "fall")

    cycles = np.arange(5) * PERIOD
    np.testing.assert_allclose(rises, cycles + EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, cycles + DUTY * PERIOD + EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(
        crossings(t, x, 0.5, "both"), np.sort(np.concatenate((rises, falls))), atol=1e-15
    )


def test_sine_duty_above_level():
    t = jittered_grid(4 * PERIOD, 8001)
    x = np.sin(2 * np.pi * t / PERIOD)

    rises = crossings(t, x, 0.5, "rise")
    falls = crossings(t, x, 0.5, "fall")

    np.testing.assert_allclose(rises, (np.arange(4) + 1 / 12) * PERIOD, atol=1e-4 * PERIOD)
    np.testing.assert_allclose(falls, (np.arange(4) + 5 / 12) * PERIOD, atol=1e-4 * PERIOD)


def test_hysteresis_rejects_chatter():
    t = np.linspace(0.0, 4 * PERIOD, 40001)
    x = np.sin(2 * np.pi * t / PERIOD) - 0.05 * np.sin(2 * np.pi * 37 * t / PERIOD)

    noisy = crossings(t, x, 0.0, "rise")
    clean = crossings(t, x, 0.0, "rise", hysteresis=0.1)
    falls = crossings(t, x, 0.0, "fall", hysteresis=0.1)

    assert noisy.size > 4
    np.testing.assert_allclose(clean, np.arange(1, 4) * PERIOD, atol=0.02 * PERIOD)
    np.testing.assert_allclose(falls, (np.arange(4) + 0.5) * PERIOD, atol=0.02 * PERIOD)


def test_hysteresis_ignores_small_excursion():
    t = np.arange(9.0)
    x = np.array([-1.0, 0.05, -1.0, 1.0, -1.0, 0.05, -1.0, 1.0, 1.0])

    assert crossings(t, x, 0.0, "rise").size == 4
    np.testing.assert_allclose(crossings(t, x, 0.0, "rise", hysteresis=0.5), [2.5, 6.5])


def test_bad_edge_name():
    with pytest.raises(MeasureError, match="edge must be one of"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_time_not_increasing():
    with pytest.raises(MeasureError, match="not strictly increasing at index 2"):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


def test_nan_sample():
    with pytest.raises(MeasureError, match=r"x\[1\] is not finite"):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "rise")


def test_whole_cycles_in_window():
    t = jittered_grid(10.3 * PERIOD, 20001)
    x = np.sin(2 * np.pi * t / PERIOD)

    t0, t1, cycles = whole_cycles(t, x, 0.0, 1.5 * PERIOD, 9.7 * PERIOD)

    assert cycles == 7
    assert t0 == pytest.approx(2 * PERIOD, abs=1e-4 * PERIOD)
    assert t1 == pytest.approx(9 * PERIOD, abs=1e-4 * PERIOD)


def test_whole_cycles_too_few():
    t = np.linspace(0.0, 10 * PERIOD, 10001)
    x = np.sin(2 * np.pi * t / PERIOD)

    with pytest.raises(MeasureError, match="2 whole cycle"):
        whole_cycles(t, x, 0.0, 0.5 * PERIOD, 3.5 * PERIOD)
    with pytest.raises(MeasureError, match="at least 8 needed"):
        whole_cycles(t, x, 0.0, 1.5 * PERIOD, 9.7 * PERIOD, min_cycles=8)


def test_whole_cycles_window_outside_record():
    t = np.linspace(0.0, 10 * PERIOD, 10001)
    x = np.sin(2 * np.pi * t / PERIOD)

    with pytest.raises(MeasureError, match="outside the record"):
        whole_cycles(t, x, 0.0, 1.5 * PERIOD, 12 * PERIOD)


def triangle(low, high, periods=3, rising=0.25):
    # Build corners with a short rise and a long fall to make it asymmetric
    corners_t = [0.0]
    corners_x = [low]
    for cycle in range(periods):
        corners_t += [(cycle + rising) * PERIOD, (cycle + 1) * PERIOD]
        corners_x += [high, low]
    return np.array(corners_t), np.array(corners_x)


def test_cycle_average_of_triangle():
    t, y = triangle(-1.0, 3.0)

    assert cycle_average(t, y, 0.0, 3 * PERIOD) == pytest.approx(1.0, rel=1e-12)


def test_cycle_average_interpolates_window_ends():
    t = np.array([0.0, 0.5, 1.0])
    y = np.array([0.0, 0.0, 4.0])

    assert cycle_average(t, y, 0.25, 1.0) == pytest.approx(4.0 / 3.0, rel=1e-12)
    assert cycle_average(t, y, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)


def test_cycle_average_reversed_window():
    with pytest.raises(MeasureError, match="empty or reversed"):
        cycle_average([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_ripple_of_triangle():
    t, y = triangle(0.2, 1.0)

    assert ripple_pp(t, y, 0.0, 3 * PERIOD) == pytest.approx(0.8, rel=1e-12)


def test_ripple_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 0.0])

    assert ripple_pp(t, y, 0.5, 1.5) == pytest.approx(0.5, rel=1e-12)
    assert ripple_pp(t, y, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)


def test_settling_of_exponential():
    tau = 20e-9
    t_ref = 100e-9
    t = np.concatenate((np.linspace(0.0, t_ref, 11)[:-1], t_ref + jittered_grid(400e-9, 4001)))
    y = np.where(t < t_ref, 0.0, 1.0 - np.exp(-(t - t_ref) / tau))

    settled = settling_time(t, y, 1.0, 0.01, t_ref)

    assert settled == pytest.approx(tau * np.log(100.0), rel=1e-3)


def test_settling_after_overshoot_and_undershoot():
    t = np.arange(6.0)
    y = np.array([0.0, 1.2, 0.95, 1.0, 1.0, 1.0])

    assert settling_time(t, y, 1.0, 0.02, 0.5) == pytest.approx(2.1, rel=1e-12)
    assert settling_time(t, 2.0 - y, 1.0, 0.02, 0.5) == pytest.approx(2.1, rel=1e-12)


def test_settling_in_band_from_reference():
    t = np.arange(6.0)
    y = np.array([0.0, 1.2, 0.95, 1.0, 1.0, 1.0])

    assert settling_time(t, y, 1.0, 0.02, 3.0) == 0.0


def test_settling_never_reached():
    t = np.arange(4.0)
    y = np.array([0.0, 0.5, 0.9, 0.97])

    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, y, 1.0, 0.02, 0.0)


def test_settling_reference_outside_record():
    with pytest.raises(MeasureError, match="t_ref"):
        settling_time([0.0, 1.0], [1.0, 1.0], 1.0, 0.1, -1.0)


def test_whole_cycles_too_few_is_its_own_error():
    t = np.linspace(0.0, 2.5, 2501)
    x = np.sin(2 * np.pi * (t - 0.25))
    with pytest.raises(TooFewCycles, match="2 whole cycle"):
        whole_cycles(t, x, 0.0, 0.0, 2.5, min_cycles=3)
