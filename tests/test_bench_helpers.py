"""Bench helper tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocklib  # noqa: E402
import loop  # noqa: E402
from glowmeasure import MeasureError  # noqa: E402

PERIOD = 1e-6


def sine(amplitude=0.1, offset=0.6, periods=6, count=24001):
    t = np.linspace(0.0, periods * PERIOD, count)
    return t, offset + amplitude * np.sin(2 * np.pi * t / PERIOD)


# slope at the crossings

def test_crossing_slope_of_a_sine():
    t, x = sine()
    slope = blocklib.crossing_slope(t, x, 0.6, PERIOD, 5 * PERIOD, PERIOD, 1e-3)
    assert slope == pytest.approx(0.1 * 2 * math.pi / PERIOD, rel=1e-3)


def test_crossing_slope_of_a_triangle_is_its_ramp():
    t = np.linspace(0.0, 4 * PERIOD, 8001)
    phase = np.mod(t / PERIOD, 1.0)
    x = 0.5 + 0.2 * (1 - 4 * np.abs(phase - 0.5))
    slope = blocklib.crossing_slope(t, x, 0.55, PERIOD, 3 * PERIOD, PERIOD, 1e-3)
    assert slope == pytest.approx(0.8 / PERIOD, rel=1e-6)


def test_crossing_slope_without_a_crossing_fails():
    t, x = sine()
    with pytest.raises(MeasureError, match="no crossing"):
        blocklib.crossing_slope(t, x, 0.8, PERIOD, 5 * PERIOD, PERIOD, 1e-3)


def test_crossing_slope_of_a_garbled_waveform_fails():
    t, x = sine()
    x[100] = np.nan
    with pytest.raises(MeasureError):
        blocklib.crossing_slope(t, x, 0.6, PERIOD, 5 * PERIOD, PERIOD, 1e-3)


# staircase source

def test_staircase_steps_each_input_by_half_of_vd():
    up = blocklib.staircase(1, [0, 2, -4], 4e-6, 10e-6, 0.5e-6)
    down = blocklib.staircase(-1, [0, 2, -4], 4e-6, 10e-6, 0.5e-6)
    assert up == ("pwl(0 0 2u {vdd/2}\n+ 14u {vdd/2} 14.5u {vdd/2+1m}\n"
                  "+ 24u {vdd/2+1m} 24.5u {vdd/2-2m})")
    assert down == ("pwl(0 0 2u {vdd/2}\n+ 14u {vdd/2} 14.5u {vdd/2-1m}\n"
                    "+ 24u {vdd/2-1m} 24.5u {vdd/2+2m})")


# tones back to back

def test_tones_follow_each_other_in_whole_periods():
    tones = [("a", 70e3, 0.02), ("b", 100e3, 0.015), ("c", 140e3, 0.014), ("d", 100e3, 0.0075)]
    schedule = loop.tone_schedule(tones, 1, 3)
    assert schedule[0][3] == loop.SETTLE
    for (_, freq, _, begin, start, stop), following in zip(schedule, schedule[1:] + [None]):
        assert (start - begin) * freq == pytest.approx(1, rel=1e-12)
        assert (stop - start) * freq == pytest.approx(3, rel=1e-12)
        if following:
            assert following[3] == stop


def test_one_tone_keeps_its_sine_source():
    schedule = loop.tone_schedule([("pass0", 100e3, 0.02)], 1, 1)
    assert loop.tone_source(schedule) == f"vsig src mid sin(0 0.02 100000 {loop.SETTLE:g})"


def test_tone_source_is_zero_at_every_switch():
    tones = [("a", 70e3, 0.02), ("b", 100e3, 0.015), ("c", 140e3, 0.014)]
    schedule = loop.tone_schedule(tones, 1, 3)
    text = loop.tone_source(schedule)
    assert [line.split()[2] for line in text.splitlines() if line.startswith("* tone")] == ["a", "b", "c"]

    # Evaluate the B source in Python at each switch, just before and just after
    expression = text.split("v = ", 1)[1].replace("\n+ ", " ")

    def value(time):
        python = expression.replace("time", repr(time))
        while "?" in python:
            condition, rest = python.split("?", 1)
            chosen, other = rest.split(":", 1)
            python = chosen if eval(condition, {"sin": math.sin}) else other
        return eval(python, {"sin": math.sin})

    for _, freq, amplitude, begin, start, _ in schedule:
        assert abs(value(begin * (1 + 1e-12))) < 1e-9
        assert value(start + 0.25 / freq) == pytest.approx(amplitude, rel=1e-9)
    assert value(loop.SETTLE / 2) == 0
