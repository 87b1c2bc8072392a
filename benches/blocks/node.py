# node command bench
import sys

from blocklib import gm, report, simulate, step_time_constant, supply, trip_point

STEP = 1e-3
EDGE = 10e-9
FIRST = 6e-6
SECOND = 10e-6
STOP = 14e-6
SETTLE = 1e-6
LEG_DROP = 50e-3


def step_body(vdd, trip):
    low, high = trip - STEP, trip + STEP
    steps = [(0, 0), (2e-6, low), (FIRST, low), (FIRST + EDGE, high), (SECOND, high), (SECOND + EDGE, low)]
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        "* inp steps about the trip point while cmp and inn sit on it",
        "vstep step 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in steps) + ")",
        f"vtrip trip 0 pwl(0 0 2u {trip:.6g})",
        "",
        "* loaded network",
        "rinp step inp 10k",
        "rinn trip inn 10k",
        "rcmp trip cmp 10k",
        "xblk inp inn cmp cmx out vdd vss loop_block",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 1k",
        "cout out 0 20p",
        "rcmx cmx held 10k",
        "",
        "* bare network, same stimulus",
        "rbinp step binp 10k",
        "rbinn trip binn 10k",
        "rbcmp trip bcmp 10k",
        "xbare binp binn bcmp bxp bxn vss gf_sum_network",
        "",
        "* leg current, inp and cmp apart about the trip point",
        f"vhigh high 0 pwl(0 0 2u {trip + LEG_DROP:.6g})",
        f"vlow low 0 pwl(0 0 2u {trip - LEG_DROP:.6g})",
        "rrinp high rinp 10k",
        "rrinn trip rinn 10k",
        "rrcmp low rcmp 10k",
        "xres rinp rinn rcmp rxp rxn vss gf_sum_network",
    ])


def time_constants(t, x, label):
    # Time both steps and average them
    middle = EDGE / 2
    rise, old, new = step_time_constant(t, x, FIRST + middle, (FIRST - SETTLE, FIRST), (SECOND - SETTLE, SECOND))
    fall, _, _ = step_time_constant(t, x, SECOND + middle, (SECOND - SETTLE, SECOND), (STOP - SETTLE, STOP))
    print(f"{label}: step {(new - old) * 1e3:.4f} mV, tau {rise * 1e6:.4f} us rising, {fall * 1e6:.4f} us falling",
          flush=True)
    return (rise + fall) / 2


def main():
    vdd = supply()
    trip, trip_n = trip_point(vdd)

    # Step inp about the trip point
    vectors = ["v(xblk.xp)", "v(bxp)", "v(rinp)", "v(rxp)", "i(vhigh)"]
    wave = simulate("node_step", step_body(vdd, trip), vectors, STOP, 2e-9)
    t = wave["time"]

    # Take the leg resistance from the settled leg current
    current = -gm.cycle_average(t, wave["i(vhigh)"], FIRST - SETTLE, FIRST)
    drop = gm.cycle_average(t, wave["v(rinp)"] - wave["v(rxp)"], FIRST - SETTLE, FIRST)
    if current <= 0:
        raise gm.MeasureError(f"leg current is {current:.4g} A, it should flow from inp into the network")
    resistance = drop / current
    print(f"leg: {drop * 1e3:.3f} mV across, {current * 1e9:.4f} nA", flush=True)

    # Time the node lag, loaded and bare
    tau_x = time_constants(t, wave["v(xblk.xp)"], "xp loaded")
    tau_res = time_constants(t, wave["v(bxp)"], "xp bare")
    c_res = tau_res / (resistance / 2)
    c_in = tau_x / (resistance / 2) - c_res

    print(f"chain n trips at {trip_n:.6f} V, {(trip_n - trip) * 1e3:+.3f} mV from chain p", flush=True)
    report("r_mohm", resistance / 1e6)
    report("vt_v", trip, digits=5)
    report("tau_x_us", tau_x * 1e6)
    report("tau_res_us", tau_res * 1e6)
    report("c_res_ff", c_res * 1e15)
    report("c_in_ff", c_in * 1e15)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"node: {error}", flush=True)
        sys.exit(1)
