"""Step delay and trip point tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from glowmeasure import MeasureError, step_delay

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from delay import ramp_trip  # noqa: E402

STEP_AT = 1e-6
LAG = 40e-9
EDGE = 4e-9


def ramp_edge(t, at, low, high):
    # Linear edge of EDGE from low to high, centred on at
    return low + (high - low) * np.clip((t - at) / EDGE + 0.5, 0.0, 1.0)


def chain_record():
    t = np.linspace(0.0, 2e-6, 4001)
    cause = ramp_edge(t, STEP_AT, 0.595, 0.605)
    effect = ramp_edge(t, STEP_AT + LAG, 1.2, 0.0)
    return t, cause, effect


def test_known_delay():
    t, cause, effect = chain_record()
    print("step delay of a falling gate 40 ns after the input")
    found = step_delay(t, cause, effect, (0.6, 0.6), ("rise", "fall"), 0.5e-6, 2e-6)
    assert found == pytest.approx(LAG, abs=1e-12)


def test_swapped_edge_fails():
    t, cause, effect = chain_record()
    print("step delay with the gate's edge given the wrong way")
    with pytest.raises(MeasureError, match="effect has no rise crossing"):
        step_delay(t, cause, effect, (0.6, 0.6), ("rise", "rise"), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="cause has no fall crossing"):
        step_delay(t, cause, effect, (0.6, 0.6), ("fall", "fall"), 0.5e-6, 2e-6)


def test_glitch_is_no_edge():
    t, cause, _ = chain_record()
    print("step delay with a gate that dips and recovers")
    glitch = 1.2 - ramp_edge(t, STEP_AT + LAG, 0.0, 1.2) + ramp_edge(t, STEP_AT + 3 * LAG, 0.0, 1.2)
    with pytest.raises(MeasureError, match="on the near side"):
        step_delay(t, cause, glitch, (0.6, 0.6), ("rise", "fall"), 0.5e-6, 2e-6)


def test_effect_before_cause_is_not_taken():
    t, cause, _ = chain_record()
    print("step delay with the gate moving before the input")
    early = ramp_edge(t, STEP_AT - LAG, 1.2, 0.0)
    with pytest.raises(MeasureError, match="effect has no fall crossing"):
        step_delay(t, cause, early, (0.6, 0.6), ("rise", "fall"), 0.5e-6, 2e-6)


def test_garbled_input_fails():
    t, cause, effect = chain_record()
    print("step delay on missing and garbled records")
    with pytest.raises(MeasureError, match="t holds 0 values"):
        step_delay([], [], [], (0.6, 0.6), ("rise", "fall"), 0.0, 1.0)
    broken = effect.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match=r"effect\[100\] is not finite"):
        step_delay(t, cause, broken, (0.6, 0.6), ("rise", "fall"), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="t holds 4001 points but effect holds 10"):
        step_delay(t, cause, effect[:10], (0.6, 0.6), ("rise", "fall"), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="edge must be rise or fall"):
        step_delay(t, cause, effect, (0.6, 0.6), ("rise", "both"), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="pairs"):
        step_delay(t, cause, effect, (0.6,), ("rise", "fall"), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        step_delay(t, cause, effect, (0.6, 0.6), ("rise", "fall"), 0.5e-6, 3e-6)


def ramp_record(trip, lag):
    # Triangle from 0.5 V to 0.7 V and back; the chain output switches lag after the node passes trip
    t = np.linspace(0.0, 20e-6, 20001)
    node = 0.5 + 0.2 * (1.0 - np.abs(t - 10e-6) / 10e-6)
    rate = 0.2 / 10e-6
    up = 10e-6 * (trip - 0.5) / 0.2 + lag
    down = 20e-6 - 10e-6 * (trip - 0.5) / 0.2 + lag
    out = np.where((t > up) & (t < down), 1.2, 0.0)
    return t, out, node, rate


def test_trip_known_answer():
    t, out, node, rate = ramp_record(0.6123, 50e-9)
    print("trip point of a ramp with a 50 ns chain lag")
    trip, (rising, falling) = ramp_trip(t, out, node, 0.6, (0.0, 10e-6), (10e-6, 20e-6))
    assert trip == pytest.approx(0.6123, abs=2 * rate * 1e-9)
    assert rising == pytest.approx(0.6123 + rate * 50e-9, abs=2 * rate * 1e-9)
    assert falling == pytest.approx(0.6123 - rate * 50e-9, abs=2 * rate * 1e-9)


def test_trip_swapped_windows_fail():
    t, out, node, _ = ramp_record(0.6123, 50e-9)
    print("trip point with the rising and falling windows swapped")
    with pytest.raises(MeasureError, match="0 rise crossings"):
        ramp_trip(t, out, node, 0.6, (10e-6, 20e-6), (0.0, 10e-6))


def test_trip_stuck_chain_fails():
    t, _, node, _ = ramp_record(0.6123, 50e-9)
    print("trip point of a chain that never switches")
    with pytest.raises(MeasureError, match="exactly one expected"):
        ramp_trip(t, np.zeros_like(t), node, 0.6, (0.0, 10e-6), (10e-6, 20e-6))
