# Block bench helpers
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ngspice_run import include_fixture, simulate as run_deck  # noqa: E402
from postlib import gm, report, run_dir  # noqa: E402

FIXTURE = Path(__file__).resolve().with_name("loop_block.inc")

# trip search, coarse span as fractions of VDD, fine span in volts about the coarse result
COARSE_SPAN = (0.3, 0.7)
COARSE_RAMP = 10e-6
FINE_SPAN = 4e-3
FINE_RAMP = 10e-6

__all__ = ["gm", "report", "run_dir", "supply", "simulate", "edge_times", "trip_point",
           "step_time_constant", "line_fit", "staircase", "crossing_slope"]


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise gm.MeasureError("SIGNOFF_VDD is not set, the supply of the corner is unknown")
    try:
        vdd = float(value)
    except ValueError:
        raise gm.MeasureError(f"SIGNOFF_VDD is not a number: {value!r}") from None
    if not 0.5 < vdd < 2.0:
        raise gm.MeasureError(f"SIGNOFF_VDD of {vdd} V is outside the kit's low-voltage range")
    return vdd


def simulate(name, body, vectors, tstop, tstep):
    """Run a deck on the loop block fixture."""
    return run_deck(name, body, vectors, tstop, tstep, fixture_text=include_fixture(FIXTURE), max_step=tstep)


def edge_times(t, y, level, edge, start, stop):
    """Crossings of level in [start, stop]; fails unless there is at least one."""
    times = gm.crossings(t, y, level, edge)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        raise gm.MeasureError(f"no {edge} crossing of {level:.6g} V in [{start * 1e6:.3f}, {stop * 1e6:.3f}] us")
    return times


def _trip_body(vdd, low, high, ramp, start):
    # One source sets inp, inn and cmp, each through its own 10 kOhm
    points = [(0, 0), (2e-6, low), (start, low), (start + ramp, high), (start + 2 * ramp, low)]
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        f"vcommon common 0 pwl({wave})",
        "rinp common inp 10k",
        "rinn common inn 10k",
        "rcmp common cmp 10k",
        "xblk inp inn cmp cmx out vdd vss loop_block",
        "* outputs held at mid-supply",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 1k",
        "cout out 0 20p",
        "rcmx cmx held 10k",
    ])


def _trip_search(name, vdd, low, high, ramp):
    # Average xp at the rising and the falling switch of p, so that the lag of the chain cancels
    start = 4e-6
    vectors = ["v(xblk.xp)", "v(xblk.xn)", "v(xblk.p)", "v(xblk.n)"]
    wave = simulate(name, _trip_body(vdd, low, high, ramp, start), vectors, start + 2 * ramp, 20e-9)
    t = wave["time"]
    trips = {}
    for chain, node in (("p", "xp"), ("n", "xn")):
        out = wave[f"v(xblk.{chain})"]
        rise = edge_times(t, out, vdd / 2, "rise", start, start + ramp)
        fall = edge_times(t, out, vdd / 2, "fall", start + ramp, start + 2 * ramp)
        if rise.size != 1 or fall.size != 1:
            raise gm.MeasureError(f"{name}: chain {chain} switches {rise.size} times up and {fall.size} "
                                  "times down, once each expected")
        up = float(np.interp(rise[0], t, wave[f"v(xblk.{node})"]))
        down = float(np.interp(fall[0], t, wave[f"v(xblk.{node})"]))
        trips[chain] = (up + down) / 2
        print(f"{name}: chain {chain} switches at {node} {up:.6f} V rising and {down:.6f} V falling", flush=True)
    return trips


def trip_point(vdd):
    """Return the trip points (p, n) of both chains in the loop block, found from two ramps."""
    coarse = _trip_search("trip_coarse", vdd, COARSE_SPAN[0] * vdd, COARSE_SPAN[1] * vdd, COARSE_RAMP)
    centre = coarse["p"]
    fine = _trip_search("trip_fine", vdd, centre - FINE_SPAN, centre + FINE_SPAN, FINE_RAMP)
    return fine["p"], fine["n"]


def step_time_constant(t, x, edge_middle, before, after):
    """Time from edge_middle until x covers 63.2 % of its step.

    before and after are (start, stop) windows where x is settled at its old
    and its new level.
    """
    old = gm.cycle_average(t, x, *before)
    new = gm.cycle_average(t, x, *after)
    target = old + (1 - np.exp(-1)) * (new - old)
    passes = edge_times(t, x, target, "rise" if new > old else "fall", edge_middle, after[0])
    return float(passes[0] - edge_middle), old, new


def line_fit(x, y):
    """Least-squares slope and intercept of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise gm.MeasureError(f"a line fit needs two or more finite points, got {x.size} and {y.size}")
    if np.ptp(x) == 0:
        raise gm.MeasureError("a line fit needs two distinct x values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def staircase(sign, levels_mv, start, hold, edge):
    """PWL source of one input, VDD/2 plus sign x vD/2, stepping through levels_mv every hold from start."""
    def value(level):
        return f"{{vdd/2{sign * level / 2:+.6g}m}}" if level else "{vdd/2}"

    points = ["0 0 2u {vdd/2}"]
    for index in range(1, len(levels_mv)):
        begin = start + index * hold
        points.append(f"{begin * 1e6:.6g}u {value(levels_mv[index - 1])} "
                      f"{(begin + edge) * 1e6:.6g}u {value(levels_mv[index])}")
    return "pwl(" + "\n+ ".join(points) + ")"


def crossing_slope(t, x, level, t0, t1, period, hysteresis):
    """Mean |dx/dt| where x passes level in [t0, t1), from a central difference of period / 200 each side."""
    passes = gm.crossings(t, x, level, "both", hysteresis)
    passes = passes[(passes >= t0) & (passes < t1)]
    if passes.size == 0:
        raise gm.MeasureError(f"no crossing of {level:.6g} V in [{t0 * 1e6:.3f}, {t1 * 1e6:.3f}] us")
    step = period / 200
    slopes = np.abs(np.interp(passes + step, t, x) - np.interp(passes - step, t, x)) / (2 * step)
    return float(slopes.mean())
