"""Loop gain result tests"""

import numpy as np
import pytest

from glowmeasure import MeasureError, dc_loop_gain_db, phase_margin, unity_crossing

DC_GAIN = 1000.0
POLE = 1e3
DELAY = 100e-9


def loop_gain(freq):
    return DC_GAIN / (1 + 1j * freq / POLE) * np.exp(-2j * np.pi * freq * DELAY)


def sampled(freqs):
    response = loop_gain(np.asarray(freqs))
    phases = np.degrees(np.angle(response))
    return np.abs(response), phases - 360.0 * np.ceil(phases / 360.0)


def test_first_order_plus_delay():
    freqs = [1.2e6, 5e5, 9e5]
    mags, phases = sampled(freqs)
    f_expected = POLE * np.sqrt(DC_GAIN**2 - 1)
    phase_expected = -np.degrees(np.arctan(f_expected / POLE)) - 360.0 * f_expected * DELAY

    f_unity, phase = unity_crossing(freqs, mags, phases)

    assert f_unity == pytest.approx(f_expected, rel=2e-3)
    assert phase == pytest.approx(phase_expected, abs=0.5)
    assert phase_margin(phase) == pytest.approx(180.0 + phase_expected, abs=0.5)


def test_log_interpolation_is_exact_for_power_law():
    f_unity, phase = unity_crossing([1e5, 1e7], [10.0, 0.1], [-90.0, -150.0])

    assert f_unity == pytest.approx(1e6, rel=1e-12)
    assert phase == pytest.approx(-120.0, abs=1e-9)


def test_phase_unwrapped_across_zero():
    f_unity, phase = unity_crossing([1e5, 1e7], [10.0, 0.1], [-350.0, -10.0])

    assert f_unity == pytest.approx(1e6, rel=1e-12)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_no_crossing():
    with pytest.raises(MeasureError, match="stays above 1"):
        unity_crossing([1e5, 1e6], [5.0, 2.0], [-90.0, -100.0])
    with pytest.raises(MeasureError, match="stays below 1"):
        unity_crossing([1e5, 1e6], [0.5, 0.2], [-90.0, -100.0])


def test_crossing_twice():
    with pytest.raises(MeasureError, match="crosses 1 2 times"):
        unity_crossing([1e5, 1e6, 1e7], [2.0, 0.5, 1.5], [-90.0, -100.0, -120.0])


def test_rising_crossing():
    with pytest.raises(MeasureError, match="rises through 1"):
        unity_crossing([1e5, 1e6], [0.5, 2.0], [-90.0, -100.0])


def test_bad_points():
    with pytest.raises(MeasureError, match="mags must all be positive"):
        unity_crossing([1e5, 1e6], [2.0, 0.0], [-90.0, -100.0])
    with pytest.raises(MeasureError, match="given twice"):
        unity_crossing([1e5, 1e5, 1e6], [2.0, 2.0, 0.5], [-90.0, -90.0, -100.0])
    with pytest.raises(MeasureError, match="hold 2, 3 and 2 points"):
        unity_crossing([1e5, 1e6], [2.0, 1.0, 0.5], [-90.0, -100.0])
    with pytest.raises(MeasureError, match=r"phases_deg\[1\] is not finite"):
        unity_crossing([1e5, 1e6], [2.0, 0.5], [-90.0, np.nan])


def test_phase_margin():
    assert phase_margin(-120.0) == 60.0
    assert phase_margin(-200.0) == -20.0
    with pytest.raises(MeasureError, match="not finite"):
        phase_margin(float("nan"))


def test_dc_loop_gain():
    assert dc_loop_gain_db(0.5, 0.6, 1e-4, 1.1e-4) == pytest.approx(80.0, abs=1e-9)
    assert dc_loop_gain_db(0.6, 0.5, 1.1e-4, 1e-4) == pytest.approx(80.0, abs=1e-9)
    assert dc_loop_gain_db(0.5, 0.6, -1e-4, 0.0) == pytest.approx(60.0, abs=1e-9)


def test_dc_loop_gain_wrong_sign():
    with pytest.raises(MeasureError, match="loop sign is wrong"):
        dc_loop_gain_db(0.5, 0.6, 1.1e-4, 1e-4)


def test_dc_loop_gain_equal_levels():
    with pytest.raises(MeasureError, match="input levels are equal"):
        dc_loop_gain_db(0.5, 0.6, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="output levels are equal"):
        dc_loop_gain_db(0.5, 0.5, 1e-4, 1.1e-4)
