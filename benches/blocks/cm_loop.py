# cm_loop command bench
import sys

import numpy as np

from blocklib import crossing_slope, gm, line_fit, report, simulate, staircase, supply, trip_point

# differential staircase, 0.5 us edges
LEVELS_MV = [0, 2, -2, 5, -5, 10, -10]
START = 4e-6
HOLD = 13.5e-6
EDGE = 0.5e-6
SETTLE = 3e-6
MIN_CYCLES = 5
HYSTERESIS = 1e-3

# branch fits use |vD| from here up
LINEAR_MV = 2

# extractor alone: off, 00 from 4 us, off from 8 us, 11 from 10 us to 14 us
CHARGE = (4e-6, 8e-6)
DISCHARGE = (10e-6, 14e-6)
DRIVE_STOP = 16e-6


def loop_body():
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        "* inputs at VDD/2 +- vD/2",
        f"vinp srcp 0 {staircase(1, LEVELS_MV, START, HOLD, EDGE)}",
        f"vinn srcn 0 {staircase(-1, LEVELS_MV, START, HOLD, EDGE)}",
        "rinp srcp inp 10k",
        "rinn srcn inn 10k",
        "",
        "* block with the CM loop closed",
        "xblk inp inn cmp cmp out vdd vss loop_block",
        "",
        "* out held at VDD/2 with its load; the 10 kOhm smooths the drive pulses, so that the averages need",
        "* no fine time steps",
        "vout held 0 pwl(0 0 2u {vdd/2})",
        "rout out held 10k",
        "cout out 0 20p",
    ])


def window_source(idle_high, window):
    # Hold a rail with 1 ns edges, flipped inside the window; an idle-high source follows the supply ramp
    idle, active = ("{vdd}", "0") if idle_high else ("0", "{vdd}")
    begin, end = window[0] * 1e6, window[1] * 1e6
    return (f"pwl(0 0 2u {idle} {begin:.6g}u {idle} {begin + 0.001:.6g}u {active} "
            f"{end:.6g}u {active} {end + 0.001:.6g}u {idle})")


def extractor_body():
    # Drive p low only in 00 and n high only in 11, through gf_inv drivers that invert their sources
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        "* decoder inputs: off (10), 00, off, 11, off",
        f"vdp dp 0 {window_source(False, CHARGE)}",
        f"vdpb dpb 0 {window_source(True, CHARGE)}",
        f"vdn dn 0 {window_source(True, DISCHARGE)}",
        f"vdnb dnb 0 {window_source(False, DISCHARGE)}",
        "xip dp p vdd vss gf_inv",
        "xipb dpb pb vdd vss gf_inv",
        "xin dn n vdd vss gf_inv",
        "xinb dnb nb vdd vss gf_inv",
        "xcm p pb n nb cmx vdd vss gf_cm_extractor",
        "",
        "* output held at VDD/2",
        "vheld held 0 pwl(0 0 2u {vdd/2})",
        "rcmx cmx held 100",
    ])


def level_figures(t, wave, index, trip):
    """Whole-cycle averages of one staircase level, clocked by xp passing the trip point."""
    start = START + index * HOLD + SETTLE
    stop = START + (index + 1) * HOLD
    xp = wave["v(xblk.xp)"]
    t0, t1, count = gm.whole_cycles(t, xp, trip, start, stop, min_cycles=MIN_CYCLES, hysteresis=HYSTERESIS)
    period = (t1 - t0) / count

    return {
        "vd": gm.cycle_average(t, wave["v(inp)"] - wave["v(inn)"], t0, t1),
        "current": gm.cycle_average(t, wave["i(vout)"], t0, t1),
        "cmp": gm.cycle_average(t, wave["v(cmp)"], t0, t1),
        "xp": gm.cycle_average(t, xp, t0, t1),
        "period": period,
        "slope": crossing_slope(t, xp, trip, t0, t1, period, HYSTERESIS),
        "cycles": count,
    }


def main():
    vdd = supply()
    trip, _ = trip_point(vdd)
    print(f"trip point {trip:.6f} V", flush=True)

    # Run the staircase through the closed CM loop
    vectors = ["v(inp)", "v(inn)", "v(cmp)", "v(xblk.xp)", "i(vout)"]
    stop = START + len(LEVELS_MV) * HOLD
    # Step at most 10 ns, because 20 ns stopped with "timestep too small" at tt and slow_cold on some sizes
    wave = simulate("cm_loop_staircase", loop_body(), vectors, stop, 10e-9)
    t = wave["time"]

    # Average each level over whole cycles; ngspice gives i(vout) into the held source, so it is the sourced current
    rows = []
    for index, level in enumerate(LEVELS_MV):
        row = level_figures(t, wave, index, trip)
        if abs(row["vd"] * 1e3 - level) > 0.02 + 0.01 * abs(level):
            raise gm.MeasureError(f"level {index}: vD is {row['vd'] * 1e3:.4f} mV at the pins, {level} mV expected")
        rows.append(row)
        print(f"vD {row['vd'] * 1e3:+8.4f} mV: {row['cycles']} cycles of {row['period'] * 1e6:.4f} us, "
              f"i_out {row['current'] * 1e9:+9.3f} nA, cmp {row['cmp']:.5f} V, xp {row['xp']:.5f} V, "
              f"slope {row['slope'] / 1e6:.5f} V/us", flush=True)

    # Read the limit cycle at vD = 0
    zero = rows[LEVELS_MV.index(0)]
    v_eff = zero["slope"] * zero["period"] / 2

    # Fit straight lines through each branch and through both
    vd = np.array([row["vd"] for row in rows])
    current = np.array([row["current"] for row in rows])
    positive = vd * 1e3 >= LINEAR_MV * 0.99
    negative = vd * 1e3 <= -LINEAR_MV * 0.99
    slope_positive, offset_positive = line_fit(vd[positive], current[positive])
    slope_negative, offset_negative = line_fit(vd[negative], current[negative])
    transconductance, _ = line_fit(vd[positive | negative], current[positive | negative])
    if min(slope_positive, slope_negative, transconductance) <= 0:
        raise gm.MeasureError(f"output current falls as vD rises (branch slopes {slope_positive * 1e6:.4g} and "
                              f"{slope_negative * 1e6:.4g} uS), the decoder sign is wrong")
    dead_zone = offset_negative / slope_negative - offset_positive / slope_positive
    print(f"branch slopes {slope_positive * 1e6:.3f} uS positive, {slope_negative * 1e6:.3f} uS negative", flush=True)

    # Measure the extractor drive alone, with its output held
    wave = simulate("cm_loop_extractor", extractor_body(), ["i(vheld)"], DRIVE_STOP, 2e-9)
    t = wave["time"]
    charge = gm.cycle_average(t, wave["i(vheld)"], (CHARGE[0] + CHARGE[1]) / 2, CHARGE[1])
    discharge = -gm.cycle_average(t, wave["i(vheld)"], (DISCHARGE[0] + DISCHARGE[1]) / 2, DISCHARGE[1])
    if min(charge, discharge) <= 0:
        raise gm.MeasureError(f"CM extractor gives {charge * 1e6:.4g} uA charging and {discharge * 1e6:.4g} uA "
                              "discharging, both must be positive")
    print(f"CM extractor at VDD/2: {charge * 1e6:.4f} uA charging, {discharge * 1e6:.4f} uA discharging", flush=True)

    report("period_us", zero["period"] * 1e6)
    report("slope_v_per_us", zero["slope"] / 1e6)
    report("v_eff_mv", v_eff * 1e3)
    report("gm_us", transconductance * 1e6)
    report("dead_zone_mv", dead_zone * 1e3)
    report("i_out_offset_na", zero["current"] * 1e9)
    report("cmp_v", zero["cmp"], digits=5)
    report("i_cm_up_ua", charge * 1e6)
    report("i_cm_dn_ua", discharge * 1e6)
    report("i_cm_ua", min(charge, discharge) * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"cm_loop: {error}", flush=True)
        sys.exit(1)
