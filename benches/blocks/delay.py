# delay command bench
import sys

import numpy as np

from blocklib import edge_times, gm, report, simulate, supply, trip_point

OVERDRIVE = 5e-3
XN_BELOW = 20e-3
EDGE = 10e-9
FIRST = 5e-6
SECOND = 8e-6
STOP = 10e-6

# chain output, NOR output and pMOS gate in order, True where a net moves with xp
STAGES = [("xblk.p", True), ("xblk.xout.up", True), ("xblk.xout.xu1.upb", False)]


def step_body(vdd, trip):
    # xp = (inp + cmp)/2, so inp moves twice the overdrive about the trip point
    low, high = trip - 2 * OVERDRIVE, trip + 2 * OVERDRIVE
    steps = [(0, 0), (2e-6, low), (FIRST, low), (FIRST + EDGE, high), (SECOND, high), (SECOND + EDGE, low)]
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        "* inp steps xp across the trip point, inn keeps chain n low",
        "vstep step 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in steps) + ")",
        f"vtrip trip 0 pwl(0 0 2u {trip:.6g})",
        f"vbelow below 0 pwl(0 0 2u {trip - 2 * XN_BELOW:.6g})",
        "rinp step inp 10k",
        "rinn below inn 10k",
        "rcmp trip cmp 10k",
        "xblk inp inn cmp cmx out vdd vss loop_block",
        "",
        "* outputs held at mid-supply",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 1k",
        "cout out 0 20p",
        "rcmx cmx held 10k",
    ])


def delay(t, wave, trip, vdd, start, stop, direction):
    # Time each gate net from xp passing the trip point to the net passing mid-supply
    xp_edges = edge_times(t, wave["v(xblk.xp)"], trip, direction, start, stop)
    if xp_edges.size > 1:
        print(f"xp crosses the trip point {xp_edges.size} times after the {direction} step, the first is taken",
              flush=True)
    opposite = "fall" if direction == "rise" else "rise"
    times = []
    for label, sense in STAGES:
        edge = direction if sense else opposite
        node = wave[f"v({label})"]
        times.append(edge_times(t, node, vdd / 2, edge, xp_edges[0], stop)[0] - xp_edges[0])
    stages = ", ".join(f"{label.split('.')[-1]} {time * 1e9:.2f} ns" for (label, _), time in zip(STAGES, times))
    print(f"xp {direction}: {stages}", flush=True)
    return times[-1]


def main():
    vdd = supply()
    trip, _ = trip_point(vdd)

    # Step xp to the trip point plus and minus the overdrive
    vectors = ["v(xblk.xp)", "v(xblk.n)", *(f"v({label})" for label, _ in STAGES)]
    wave = simulate("delay_step", step_body(vdd, trip), vectors, STOP, 2e-9)
    t = wave["time"]

    # Check that chain n stays low, so that up follows p alone
    n_high = np.max(wave["v(xblk.n)"][t > FIRST - 1e-6])
    if n_high > vdd / 2:
        raise gm.MeasureError(f"chain n rises to {n_high:.3f} V, the decoder leaves the up/off pair")

    rise = delay(t, wave, trip, vdd, FIRST, SECOND, "rise")
    fall = delay(t, wave, trip, vdd, SECOND, STOP, "fall")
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
