# model command bench
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from blocks.blocklib import crossing_slope, line_fit, staircase, supply
from loop import amplitude_spread_ok, crossing_figures, crossing_points, tone_run
from ngspice_run import ROOT, include_fixture, run_deck, simulate, write_spiceinit
from postlib import gm, report

BLOCK_FIXTURE = ROOT / "benches" / "model_block.inc"
OSDI_MODULE = "gf_buffer_avg"
OSDI_FILE = ROOT / "build" / "model" / "gf_buffer.osdi"

# drive levels about VDD/2, the model's five evenly spaced first, then the full-scale ends
DRIVE_LEVELS = [("m300", -0.3), ("m150", -0.15), ("mid", 0.0), ("p150", 0.15), ("p300", 0.3),
                ("low", -0.25), ("high", 0.25)]
MODEL_LEVELS = 5
DRIVE_VD = 0.4
# The held current settles within 1 us of the supply ramp and of each state flip at tt. Before the trip ramp
# xn still creeps after 20 us, and it sets the slope of xn at the trip, so that wait stays as it was.
DRIVE_SETTLE = 6e-6
TRIP_SETTLE = 20e-6
DRIVE_LEVEL = 2e-6
DRIVE_WINDOW = (0.6e-6, 1.9e-6)
DRIVE_SETTLED = 0.005
TRIP_RAMP = 0.2
TRIP_RATE = 10e3

# CM-loop staircase in vD, out held at VDD/2
CM_LEVELS_MV = [0, 2, -2, 5, -5, 10, -10, 20, -20]
CM_START = 4e-6
CM_HOLD = 18e-6
CM_EDGE = 0.5e-6
CM_SETTLE = 3e-6
# At a 2 ns step ceiling the staircase stopped with "timestep too small" at node xp at tt, on an extraction
# with the pb and nb lines near the tri-state resistor drops; at 1 ns it ran through at every corner (design notes)
CM_STEP = 1e-9
CM_MIN_CYCLES = 3
CM_HYSTERESIS = 1e-3
FIT_MV = (2, 10)
EDGE_LEVELS_MV = (20, -20)

# THD of the model
THD_PEAK = 0.25
THD_FREQ = 100.0
THD_START = 1e-3
THD_SETTLE_PERIODS = 1
THD_PERIODS = 3
HARMONICS = range(2, 10)

# Scale the model's source once, so that its |vD| meets the transistors' within this share
VD_MATCH = 0.02
VD_ATTEMPTS = 5
EXTRA_TONES = 4


def block_fixture():
    return include_fixture(BLOCK_FIXTURE)


# R and C_out with the supply off

def passive_figures():
    """R of each network leg from the DC current between inp and inn, and the capacitance at out at 1 MHz."""
    body = "\n".join([
        "vdd vdd 0 0",
        "vss vss 0 0",
        "* 100 mV across the four legs in series, inp to xp to cmp to xn to inn",
        "vinp inp 0 dc 0.1",
        "vinn inn 0 dc 0",
        "vout out 0 dc 0 ac 1",
    ])
    text = run_deck("passive", body, ["op", "print -i(vinp)", "ac lin 1 1meg 1meg", "print imag(i(vout))"],
                    block_fixture())
    current = _printed(text, "-i(vinp)")
    admittance = _printed(text, "imag(i(vout))")
    if current <= 0:
        raise gm.MeasureError(f"passive: inp sources {current:.4g} A into the network, it must be positive")
    return 0.1 / (4 * current), abs(admittance) / (2 * math.pi * 1e6)


def _printed(text, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise gm.MeasureError(f"expected one printed value of {name}, found {len(found)}")
    return float(found[0])


def cmp_capacitance():
    """C_cmp from the MIM devices on cmp in the sign-off netlist, simulated alone at the corner."""
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and "cap_cmim" in (w.lower() for w in words):
            nodes = words[1:3]
            if "cmp" in (node.lower() for node in nodes):
                sizes = " ".join(w for w in words[3:] if "=" in w)
                devices.append(sizes)
    if not devices:
        raise gm.MeasureError(f"{path}: no cap_cmim on net cmp")
    body = ["vdd vdd 0 0", "vc top 0 dc 0 ac 1"]
    body += [f"xc{index} top 0 cap_cmim {sizes}" for index, sizes in enumerate(devices)]
    text = run_deck("cmp_capacitance", "\n".join(body), ["op", "ac lin 1 1meg 1meg", "print imag(i(vc))"], "")
    return abs(_printed(text, "imag(i(vc))")) / (2 * math.pi * 1e6), len(devices)


# output stage currents with the state held

def drive_body(vdd):
    """Out held at each level in state 10, then in 01, then a slow common-mode ramp in 10 for the trip point."""
    points, time = [f"0 {vdd / 2 + DRIVE_LEVELS[0][1]:.6g}"], 2e-6
    schedule = []
    for sign in (1, -1):
        time += DRIVE_SETTLE
        for name, offset in DRIVE_LEVELS:
            level = vdd / 2 + offset
            points.append(f"{time * 1e6:.6g}u {level:.6g}")
            schedule.append((sign, name, level, time))
            time += DRIVE_LEVEL
            points.append(f"{(time - 0.02e-6) * 1e6:.6g}u {level:.6g}")
    points.append(f"{time * 1e6:.6g}u {vdd / 2:.6g}")
    flip = 2e-6 + DRIVE_SETTLE + len(DRIVE_LEVELS) * DRIVE_LEVEL
    back = time
    ramp = (back + TRIP_SETTLE, back + TRIP_SETTLE + TRIP_RAMP / TRIP_RATE)
    half = DRIVE_VD / 2
    inputs = []
    for node, sign in (("inp", 1), ("inn", -1)):
        level, other = f"{{vdd/2{sign * half:+.6g}}}", f"{{vdd/2{-sign * half:+.6g}}}"
        top = f"{{vdd/2{sign * half + TRIP_RAMP:+.6g}}}"
        inputs.append(f"v{node} {node} 0 pwl(0 0 2u {level} {flip * 1e6:.6g}u {level} {flip * 1e6 + 0.5:.6g}u {other}\n"
                      f"+ {back * 1e6:.6g}u {other} {back * 1e6 + 0.5:.6g}u {level} {ramp[0] * 1e6:.6g}u {level} "
                      f"{ramp[1] * 1e6:.6g}u {top})")
    body = "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        f"* vD of +-{DRIVE_VD * 1e3:.0f} mV holds state 10, then 01, so one driver conducts all the time; then both",
        "* inputs ramp up slowly in state 10 until xn reaches the trip point",
        *inputs,
        "* out held stiff at each level",
        f"vout out 0 pwl({' '.join(points)})",
    ])
    return body, schedule, ramp


def drive_currents(vdd):
    body, schedule, ramp = drive_body(vdd)
    wave = simulate("drive", body, ["v(out)", "i(vout)", "v(xdut.xn)"], ramp[1], 10e-9, fixture_text=block_fixture())
    t = wave["time"]
    up, down = {}, {}
    for sign, name, level, begin in schedule:
        start, end = begin + DRIVE_WINDOW[0], begin + DRIVE_WINDOW[1]
        middle = (start + end) / 2
        current = sign * gm.cycle_average(t, wave["i(vout)"], start, end)
        halves = [sign * gm.cycle_average(t, wave["i(vout)"], *span) for span in ((start, middle), (middle, end))]
        label = f"{'up' if sign > 0 else 'down'} at {level:.4f} V"
        if current <= 0:
            raise gm.MeasureError(f"drive {label}: the stage gives {current * 1e6:.4g} uA, the wrong way or none")
        if abs(halves[0] - halves[1]) > DRIVE_SETTLED * current:
            raise gm.MeasureError(f"drive {label}: current moves from {halves[0] * 1e6:.4f} to "
                                  f"{halves[1] * 1e6:.4f} uA inside its window, one state is not held")
        (up if sign > 0 else down)[name] = current
        print(f"drive {label}: {current * 1e6:.4f} uA", flush=True)

    # Take the trip point where the pull-up first lets go as xn rises, at 10 mV/us through R/2
    stops = gm.crossings(t, wave["i(vout)"], up["mid"] / 2, "fall")
    stops = stops[(stops > ramp[0]) & (stops < ramp[1])]
    if stops.size == 0:
        raise gm.MeasureError("drive: the pull-up never lets go on the common-mode ramp, xn never trips")
    trip = float(np.interp(stops[0], t, wave["v(xdut.xn)"]))
    print(f"trip point {trip:.5f} V, where xn stands as the pull-up lets go at {stops[0] * 1e6:.3f} us", flush=True)
    return up, down, trip


# CM loop with out held, vD stepped

def cm_loop_body():
    return "\n".join([
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vss vss 0 0",
        f"vinp inp 0 {staircase(1, CM_LEVELS_MV, CM_START, CM_HOLD, CM_EDGE)}",
        f"vinn inn 0 {staircase(-1, CM_LEVELS_MV, CM_START, CM_HOLD, CM_EDGE)}",
        "* out held stiff at VDD/2, so that the drive pulses show at full height",
        "vout out 0 pwl(0 0 2u {vdd/2})",
    ])


def level_window(index):
    return CM_START + index * CM_HOLD + CM_SETTLE, CM_START + (index + 1) * CM_HOLD


def cm_levels(wave, level):
    t = wave["time"]
    xp = wave["v(xdut.xp)"]
    rows = []
    for index, target in enumerate(CM_LEVELS_MV):
        start, stop = level_window(index)
        t0, t1, count = gm.whole_cycles(t, xp, level, start, stop, min_cycles=CM_MIN_CYCLES, hysteresis=CM_HYSTERESIS)
        period = (t1 - t0) / count
        row = {
            "vd": gm.cycle_average(t, wave["v(inp)"] - wave["v(inn)"], t0, t1),
            "current": gm.cycle_average(t, wave["i(vout)"], t0, t1),
            "common": gm.cycle_average(t, (xp + wave["v(xdut.xn)"]) / 2, t0, t1),
            "cmp": gm.cycle_average(t, wave["v(cmp)"], t0, t1),
            "period": period, "slope": crossing_slope(t, xp, level, t0, t1, period, CM_HYSTERESIS),
            "cycles": count, "window": (t0, t1),
        }
        if abs(row["vd"] * 1e3 - target) > 0.02 + 0.01 * abs(target):
            raise gm.MeasureError(f"level {index}: vD is {row['vd'] * 1e3:.4f} mV at the pins, {target} mV expected")
        print(f"vD {row['vd'] * 1e3:+8.4f} mV: {count} cycles of {period * 1e6:.4f} us, "
              f"i_out {row['current'] * 1e9:+9.3f} nA, cmp {row['cmp']:.5f} V, (xp + xn)/2 {row['common']:.5f} V, "
              f"slope {row['slope'] / 1e6:.5f} V/us", flush=True)
        rows.append(row)
    return rows


def pulse_delays(wave, rows, level, i_up, i_down):
    """Chain delay from the edges of the drive pulses at vD = +-20 mV.

    A pulse opens when the leading node passes the level and closes when the trailing node does, and its
    edges are taken at half the held drive current. Rising and falling passes are averaged, so that an
    error in the level cancels to first order.
    """
    t = wave["time"]
    current = wave["i(vout)"]
    delays = {"on": [], "off": []}
    for target in EDGE_LEVELS_MV:
        row = rows[CM_LEVELS_MV.index(target)]
        t0, t1 = row["window"]
        sign = 1 if target > 0 else -1
        pulse = sign * current
        threshold = (i_up if sign > 0 else i_down) / 2
        opens = gm.crossings(t, pulse, threshold, "rise")
        closes = gm.crossings(t, pulse, threshold, "fall")
        # up pulses lead with xp rising and xn falling; down pulses with xn rising and xp falling
        lead_rise, trail_rise = ("xp", "xn") if sign > 0 else ("xn", "xp")
        for kind, edges, rising_node, falling_node in (("on", opens, lead_rise, trail_rise),
                                                        ("off", closes, trail_rise, lead_rise)):
            for node, edge in ((rising_node, "rise"), (falling_node, "fall")):
                passes = gm.crossings(t, wave[f"v(xdut.{node})"], level, edge, CM_HYSTERESIS)
                passes = passes[(passes >= t0) & (passes < t1 - row["period"] / 2)]
                for moment in passes:
                    later = edges[(edges > moment) & (edges < moment + row["period"] / 3)]
                    if later.size == 0:
                        raise gm.MeasureError(f"vD {target} mV: no pulse edge within T/3 after {node} passes "
                                              f"{level:.4f} V ({edge}) at {moment * 1e6:.4f} us")
                    delays[kind].append((edge, float(later[0] - moment)))
    figures = {}
    for kind, found in delays.items():
        rising = [d for e, d in found if e == "rise"]
        falling = [d for e, d in found if e == "fall"]
        if not rising or not falling:
            raise gm.MeasureError(f"pulse {kind} edges: {len(rising)} after rising and {len(falling)} after falling "
                                  "passes, both needed")
        figures[kind] = (np.mean(rising) + np.mean(falling)) / 2
        print(f"pulse {kind}: {np.mean(rising) * 1e9:.2f} ns after rising, {np.mean(falling) * 1e9:.2f} ns after "
              f"falling passes ({len(rising)} and {len(falling)} edges)", flush=True)
    return (figures["on"] + figures["off"]) / 2, figures


def cm_loop_wave():
    vectors = ["v(inp)", "v(inn)", "v(xdut.xp)", "v(xdut.xn)", "v(cmp)", "i(vout)"]
    stop = CM_START + len(CM_LEVELS_MV) * CM_HOLD
    return simulate("cm_loop", cm_loop_body(), vectors, stop, CM_STEP, fixture_text=block_fixture())


def cm_loop_figures(wave, i_up_mid, i_dn_mid, trip):
    t = wave["time"]

    # Clock the cycles at the mean common mode of xp and xn at vD = 0, which the CM loop holds at V_T
    start, stop = level_window(0)
    window = (t >= start) & (t <= stop)
    level = float(((wave["v(xdut.xp)"] + wave["v(xdut.xn)"]) / 2)[window].mean())
    rows = cm_levels(wave, level)
    zero = rows[0]
    v_trip = zero["common"]

    # Fit each branch over |vD| of 2 to 10 mV. The 20 mV levels serve the pulse edges alone, because the
    # pulses there grow faster than vD and tilt the fit. ngspice gives i(vout) into the held source, so it
    # is the sourced current.
    vd = np.array([row["vd"] for row in rows])
    current = np.array([row["current"] for row in rows])
    magnitude = np.abs(vd) * 1e3
    inside = (magnitude >= FIT_MV[0] * 0.99) & (magnitude <= FIT_MV[1] * 1.01)
    positive = inside & (vd > 0)
    negative = inside & (vd < 0)
    slope_up, intercept_up = line_fit(vd[positive], current[positive])
    slope_down, intercept_down = line_fit(vd[negative], current[negative])
    transconductance, _ = line_fit(vd[positive | negative], current[positive | negative])
    if min(slope_up, slope_down, transconductance) <= 0:
        raise gm.MeasureError(f"output current falls as vD rises (branch slopes {slope_up * 1e6:.4g} and "
                              f"{slope_down * 1e6:.4g} uS), the decoder sign is wrong")
    zero_up, zero_down = -intercept_up / slope_up, -intercept_down / slope_down
    t_d, edges = pulse_delays(wave, rows, trip, i_up_mid, i_dn_mid)
    return {
        "period": zero["period"], "slope": zero["slope"], "v_trip": v_trip, "trip": trip, "gm": transconductance,
        "slope_up": slope_up, "slope_down": slope_down, "dead_zone": zero_up - zero_down,
        "offset": (zero_up + zero_down) / 2, "t_d": t_d, "t_on": edges["on"], "t_off": edges["off"],
        "i_offset": zero["current"],
    }


# model

def model_card(vdd, p):
    """The .model line of the fitted averaged model."""
    values = {
        "r_network": p["r"], "c_node": p["c_node"], "c_cmp": p["c_cmp"], "c_out": p["c_out"],
        "v_trip": p["v_trip"], "cm_unit_ratio": p["unit_ratio"],
        "v_eff_up": p["v_eff_up"], "v_eff_down": p["v_eff_down"], "dead_zone": p["dead_zone"],
        "offset": p["offset"], "t_allpass": p["t_allpass"],
        "out_low": vdd / 2 + DRIVE_LEVELS[0][1], "out_high": vdd / 2 + DRIVE_LEVELS[MODEL_LEVELS - 1][1],
    }
    for index, (name, _) in enumerate(DRIVE_LEVELS[:MODEL_LEVELS]):
        values[f"i_up_{index + 1}"] = p["up"][name]
        values[f"i_dn_{index + 1}"] = p["down"][name]
    words = [f"{key}={value:.6g}" for key, value in values.items()]
    lines, line = [], f".model gfm {OSDI_MODULE}"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join([*lines, line])


def model_fixture(vdd, p, loaded=True):
    return "\n".join([
        "* averaged model in the follower",
        model_card(vdd, p),
        "* warm start, as in the transistor fixture",
        "vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})",
        include_fixture(ROOT / "benches" / "warm_start.inc"),
        "vss vss 0 0",
        "rsrc src inp 10k",
        "nbuf inp out out vdd vss gfm",
        "cload out 0 20p" if loaded else "",
    ])


def model_thd(vdd, p, peak=THD_PEAK, freq=THD_FREQ, name="thd"):
    """THD of the model's out in percent, with the window, for a sine of the given peak on VDD/2."""
    start = THD_START + THD_SETTLE_PERIODS / freq
    stop = start + THD_PERIODS / freq
    body = "\n".join([
        "vdc mid 0 {vdd/2}",
        f"vsig src mid sin(0 {peak:.6g} {freq:.6g} {THD_START:.6g})",
    ])
    step = 1 / (freq * 1000)
    wave = simulate(name, body, ["v(src)", "v(out)"], stop, step, fixture_text=model_fixture(vdd, p), max_step=step)
    thd = gm.thd_percent(wave["time"], wave["v(out)"], freq, start, stop, HARMONICS)
    return thd, start, stop


def fit(vdd, r, c_out, c_cmp, up, down, cm):
    """Model parameters from the block figures."""
    omega = 2 * math.pi / cm["period"]
    # The relay loop oscillates where atan(w tau_x) + w t_d = 90 deg, which gives the node lag
    if not 0 < omega * cm["t_d"] < math.pi / 2:
        raise gm.MeasureError(f"t_d of {cm['t_d'] * 1e9:.1f} ns is no delay for a {cm['period'] * 1e6:.3f} us cycle")
    tau_x = math.tan(math.pi / 2 - omega * cm["t_d"]) / omega
    return {
        "r": r, "c_out": c_out, "c_cmp": c_cmp, "up": up, "down": down,
        "c_node": 2 * tau_x / r, "tau_x": tau_x, "v_trip": cm["v_trip"],
        # Two output units against the extractor's one, both the same gf_tristate
        "unit_ratio": 0.5,
        "v_eff_up": up["mid"] / (2 * cm["slope_up"]), "v_eff_down": down["mid"] / (2 * cm["slope_down"]),
        "dead_zone": cm["dead_zone"], "offset": cm["offset"],
        "t_allpass": cm["period"] / 4 + cm["t_d"],
    }


def model_tone(name, freq, amplitude, vd_target, fixture):
    """One model tone, its source scaled until |vD| is within VD_MATCH of the target; (mag, phase, |vD|)."""
    step = 1 / (freq * 400)
    mag, phase, vd = tone_run(name, freq, amplitude, True, fixture_text=fixture, max_step=step)

    # Scale the source again while |vD| misses, because a lopsided drive makes |vD| bend with the amplitude
    for attempt in range(1, VD_ATTEMPTS + 1):
        if abs(vd / vd_target - 1) <= VD_MATCH:
            break
        amplitude *= vd_target / vd
        mag, phase, vd = tone_run(f"{name}_scaled_{attempt}", freq, amplitude, True, fixture_text=fixture,
                                  max_step=step)
    if abs(vd / vd_target - 1) > VD_MATCH:
        raise gm.MeasureError(f"model |vD| {vd * 1e3:.3f} mV at {freq / 1e3:.2f} kHz, target {vd_target * 1e3:.3f} mV")
    return mag, phase, vd


def model_loop(vdd, p, points):
    """The model's crossing from the transistors' tones, each source scaled so that |vD| matches.

    Where the model's crossing falls outside the transistors' points, more tones follow at 0.7 or 1.4 times
    the last one, at the |vD| of the nearest transistor point, so that a model far off still gets a figure.
    """
    fixture = model_fixture(vdd, p)
    tones = {}
    for factor in sorted(points):
        freq, _, _, vd_transistor, amplitude = points[factor]
        tones[freq] = (*model_tone(f"model_point_{factor:.1f}", freq, amplitude, vd_transistor, fixture), amplitude)

    # Extend the sweep until |L| passes through 1
    for extra in range(1, EXTRA_TONES + 1):
        freqs = sorted(tones)
        above = [tones[f][0] >= 1 for f in freqs]
        if any(above) and not all(above):
            break
        edge = freqs[0] if not any(above) else freqs[-1]
        freq = edge * (0.7 if not any(above) else 1.4)
        _, _, vd_target, amplitude = tones[edge]
        print(f"model: |L| is {'below' if not any(above) else 'above'} 1 at every tone, adding {freq / 1e3:.2f} kHz",
              flush=True)
        tones[freq] = (*model_tone(f"model_extra_{extra}", freq, amplitude, vd_target, fixture), amplitude)
    freqs = sorted(tones)
    return gm.unity_crossing(freqs, [tones[f][0] for f in freqs], [tones[f][1] for f in freqs])


def block_fit(vdd):
    """Block runs on the drawn buffer at this corner, and the model parameters fitted from them."""
    r, c_out = passive_figures()
    c_cmp, plates = cmp_capacitance()
    print(f"R {r / 1e6:.4f} MOhm, C at out {c_out * 1e12:.3f} pF, C_cmp {c_cmp * 1e12:.4f} pF from {plates} "
          "MIM device(s)", flush=True)

    # Run the CM loop beside the drive run, whose currents and trip point only its edges need
    with ThreadPoolExecutor(max_workers=1) as pool:
        cm_wave = pool.submit(cm_loop_wave)
        up, down, trip = drive_currents(vdd)
        cm = cm_loop_figures(cm_wave.result(), up["mid"], down["mid"], trip)
    return fit(vdd, r, c_out, c_cmp, up, down, cm), cm


def report_blocks(p, cm):
    report("r_mohm", p["r"] / 1e6)
    report("c_out_pf", p["c_out"] * 1e12)
    report("c_cmp_pf", p["c_cmp"] * 1e12)
    for name, _ in DRIVE_LEVELS[:MODEL_LEVELS]:
        report(f"i_up_ua_{name}", p["up"][name] * 1e6)
        report(f"i_dn_ua_{name}", p["down"][name] * 1e6)
    report("i_up_ratio_high", p["up"]["high"] / p["up"]["mid"])
    report("i_dn_ratio_low", p["down"]["low"] / p["down"]["mid"])
    report("period_us", cm["period"] * 1e6)
    report("slope_v_per_us", cm["slope"] / 1e6)
    report("v_eff_mv", cm["slope"] * cm["period"] / 2 * 1e3)
    report("v_eff_up_fit_mv", p["v_eff_up"] * 1e3)
    report("v_eff_down_fit_mv", p["v_eff_down"] * 1e3)
    report("v_trip_v", cm["trip"], digits=5)
    report("cm_level_v", cm["v_trip"], digits=5)
    report("gm_us", cm["gm"] * 1e6)
    report("dead_zone_mv", cm["dead_zone"] * 1e3)
    report("offset_fit_mv", cm["offset"] * 1e3)
    report("t_d_ns", cm["t_d"] * 1e9)
    report("t_on_ns", cm["t_on"] * 1e9)
    report("t_off_ns", cm["t_off"] * 1e9)
    report("tau_x_us", p["tau_x"] * 1e6)
    report("t_allpass_us", p["t_allpass"] * 1e6)


def transistor_crossing():
    """The transistors' first pass, three tones about the crossing and the half-amplitude tone."""
    points, half = crossing_points(True, prefix="transistor_")
    return points, crossing_figures(points, half)


def main():
    vdd = supply()
    write_spiceinit([OSDI_FILE])
    fit_only = "--fit-only" in sys.argv[1:]

    # Run the transistor tones beside the block runs, because neither needs the other and the
    # two together are the longest chain of runs in the sign-off
    with ThreadPoolExecutor(max_workers=1) as pool:
        tones = None if fit_only else pool.submit(transistor_crossing)
        p, cm = block_fit(vdd)
        thd, start, stop = model_thd(vdd, p)
    print(f"thd_window_start_s = {start:.9g}", flush=True)
    print(f"thd_window_stop_s = {stop:.9g}", flush=True)

    # Stop after the fit and the THD when the loop tones are not asked for
    if fit_only:
        report_blocks(p, cm)
        report("thd_pct", thd)
        return 0

    # The model's crossing at the transistors' frequencies and |vD|
    points, (gbw_transistor, phase_transistor, gbw_half) = tones.result()
    gbw_model, phase_model = model_loop(vdd, p, points)

    report_blocks(p, cm)
    report("thd_pct", thd)
    report("transistor_gbw_khz", gbw_transistor / 1e3)
    report("transistor_phase_margin_deg", gm.phase_margin(phase_transistor))
    report("model_gbw_khz", gbw_model / 1e3)
    report("model_phase_margin_deg", gm.phase_margin(phase_model))
    report("gbw_error_pct", abs(gbw_model / gbw_transistor - 1) * 100)
    return 0 if amplitude_spread_ok("model", gbw_transistor, gbw_half) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"model: {error}", flush=True)
        sys.exit(1)
