# delay command bench
import os
import re
import sys
from pathlib import Path

import numpy as np

from blocks.blocklib import supply
from ngspice_run import ROOT, include_fixture, netlist_cells, simulate
from postlib import gm, report

FIXTURE = ROOT / "benches" / "model_block.inc"
GATE = "xout_xu1_upb"
SCHEMATIC_GATE = "xout.xu1.upb"

OVERDRIVE = 5e-3
XN_BELOW = 20e-3
EDGE = 10e-9
FIRST = 5e-6
SECOND = 8e-6
STOP = 10e-6

# trip search, coarse span as fractions of VDD, fine span in volts about the coarse result
COARSE_SPAN = (0.3, 0.7)
FINE_SPAN = 4e-3
RAMP = 10e-6
RAMP_START = 4e-6

# chain output, NOR output and pull-up gate in order, True where a net moves with xp
STAGES = [("xdut.p", True), ("xdut.xout_up", True), (f"xdut.{GATE}", False)]
SCHEMATIC_STAGES = [("xdut.p", True), ("xdut.xout.up", True), (f"xdut.{SCHEMATIC_GATE}", False)]


def fixture():
    """The block fixture and the stages to probe in it."""
    # Refuse a netlist without the drawn buffer or its gate label, because the deck would then run another circuit
    if "gf_buffer" not in netlist_cells():
        raise gm.MeasureError("the sign-off netlist holds no drawn gf_buffer, list it in the bench's cell")
    # Probe the hierarchical nets when the run is on the schematic (--schematic)
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    stages = STAGES
    if not re.search(rf"\b{GATE}\b", text):
        if not re.search(r"^\s*\.subckt\s+gf_output_stage\b", text, re.IGNORECASE | re.MULTILINE):
            raise gm.MeasureError(f"the extracted gf_buffer has no net {GATE}, run make layout")
        print("schematic netlist: probing the hierarchical nets", flush=True)
        stages = SCHEMATIC_STAGES
    return include_fixture(FIXTURE), stages


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ramp_trip(t, out, node, level, rising, falling):
    """Mean of node where out passes level once in the rising window and once in the falling window.

    The mean of the two cancels the lag of the chain to first order.
    """
    passes = []
    for edge, (start, stop) in (("rise", rising), ("fall", falling)):
        found = gm.crossings(t, out, level, edge)
        found = found[(found >= start) & (found <= stop)]
        if found.size != 1:
            raise gm.MeasureError(f"the chain output makes {found.size} {edge} crossings of {level:.4g} V in "
                                  f"[{start * 1e6:.3f}, {stop * 1e6:.3f}] us, exactly one expected")
        passes.append(float(np.interp(found[0], t, node)))
    return (passes[0] + passes[1]) / 2, passes


# trip point of the drawn chain p

def trip_body(hold, below, low, high):
    # Hold cmp stiff and xn below the trip point, and ramp xp through inp, as in the step run.
    # With xp and xn crossing together, chain n chattered near its trip point at slow_cold and fast_hot.
    points = [(0, 0), (2e-6, low), (RAMP_START, low), (RAMP_START + RAMP, high), (RAMP_START + 2 * RAMP, low)]
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        f"vramp ramp 0 {pwl([(time, 2 * value - hold) for time, value in points])}",
        f"vbelow below 0 pwl(0 0 2u {2 * below - hold:.6g})",
        "rinp ramp inp 10k",
        "rinn below inn 10k",
        f"vhold cmp 0 pwl(0 0 2u {hold:.6g})",
        "* out held at mid-supply",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 1k",
        "cout out 0 20p",
    ])


def trip_search(name, vdd, hold, below, low, high, text):
    vectors = ["v(xdut.xp)", "v(xdut.p)", "v(xdut.n)"]
    wave = simulate(name, trip_body(hold, below, low, high), vectors, RAMP_START + 2 * RAMP, 20e-9,
                    fixture_text=text)
    t = wave["time"]
    if np.max(wave["v(xdut.n)"][t > RAMP_START]) > vdd / 2:
        raise gm.MeasureError(f"{name}: chain n switches while xn is held below the trip point")
    rising = (RAMP_START, RAMP_START + RAMP)
    falling = (RAMP_START + RAMP, RAMP_START + 2 * RAMP)
    trip, (up, down) = ramp_trip(t, wave["v(xdut.p)"], wave["v(xdut.xp)"], vdd / 2, rising, falling)
    print(f"{name}: chain p switches at xp {up:.6f} V rising and {down:.6f} V falling", flush=True)
    return trip


def trip_point(vdd, text):
    coarse = trip_search("trip_coarse", vdd, vdd / 2, vdd / 4, COARSE_SPAN[0] * vdd, COARSE_SPAN[1] * vdd, text)
    return trip_search("trip_fine", vdd, coarse, coarse - XN_BELOW, coarse - FINE_SPAN, coarse + FINE_SPAN, text)


# overdrive step

def step_body(vdd, trip):
    # xp = (inp + cmp)/2, so inp moves twice the overdrive about the trip point
    low, high = trip - 2 * OVERDRIVE, trip + 2 * OVERDRIVE
    steps = [(0, 0), (2e-6, low), (FIRST, low), (FIRST + EDGE, high), (SECOND, high), (SECOND + EDGE, low)]
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        "* inp steps xp across the trip point, inn keeps chain n low",
        f"vstep step 0 {pwl(steps)}",
        f"vbelow below 0 pwl(0 0 2u {trip - 2 * XN_BELOW:.6g})",
        "rinp step inp 10k",
        "rinn below inn 10k",
        "* cmp held stiff at the trip point against the CM extractor",
        f"vhold cmp 0 pwl(0 0 2u {trip:.6g})",
        "* out held at mid-supply",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 1k",
        "cout out 0 20p",
    ])


def stage_delays(t, wave, stages, trip, vdd, start, stop, direction):
    # Time each stage from xp passing the trip point to the stage passing mid-supply
    xp = wave["v(xdut.xp)"]
    passes = gm.crossings(t, xp, trip, direction)
    passes = passes[(passes >= start) & (passes <= stop)]
    if passes.size > 1:
        print(f"xp crosses the trip point {passes.size} times after the {direction} step, the first is taken",
              flush=True)
    opposite = "fall" if direction == "rise" else "rise"
    times = []
    for label, sense in stages:
        edges = (direction, direction if sense else opposite)
        times.append(gm.step_delay(t, xp, wave[f"v({label})"], (trip, vdd / 2), edges, start, stop))
    summary = ", ".join(f"{label.split('.')[-1]} {time * 1e9:.2f} ns" for (label, _), time in zip(stages, times))
    print(f"xp {direction}: {summary}", flush=True)
    return times[-1]


def main():
    vdd = supply()
    text, stages = fixture()
    trip = trip_point(vdd, text)
    print(f"trip point {trip:.5f} V", flush=True)

    # Step xp to the trip point plus and minus the overdrive
    vectors = ["v(xdut.xp)", "v(xdut.n)", *(f"v({label})" for label, _ in stages)]
    wave = simulate("delay_step", step_body(vdd, trip), vectors, STOP, 2e-9, fixture_text=text)
    t = wave["time"]

    # Check that chain n stays low, so that up follows p alone
    n_high = np.max(wave["v(xdut.n)"][t > FIRST - 1e-6])
    if n_high > vdd / 2:
        raise gm.MeasureError(f"chain n rises to {n_high:.3f} V, the decoder leaves the up/off pair")

    rise = stage_delays(t, wave, stages, trip, vdd, FIRST, SECOND, "rise")
    fall = stage_delays(t, wave, stages, trip, vdd, SECOND, STOP, "fall")
    report("v_trip_v", trip, digits=5)
    report("t_d_rise_ns", rise * 1e9)
    report("t_d_fall_ns", fall * 1e9)
    report("t_d_ns", max(rise, fall) * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"delay: {error}", flush=True)
        sys.exit(1)
