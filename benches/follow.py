# follow post script
from postlib import gm, load, report, settled

RAMP_END = 10e-6
BAND = 5e-3
MID_FINAL = (40e-6, 50e-6)
MID_BEFORE = (30e-6, 40e-6)
POWER_WINDOW = (30e-6, 50e-6)
LEVELS = {"mid": MID_FINAL, "p250": (76e-6, 86e-6), "p100": (111e-6, 121e-6),
          "m100": (146e-6, 156e-6), "m250": (182e-6, 192e-6)}

wave = load("follow.txt", ["time", "v(src)", "v(inp)", "v(out)", "v(xdut.xbuf.xp)", "i(vdd)", "v(vdd)"])
t = wave["time"]

# average each level over whole limit cycles, last 10 us
outs, diffs, errors, ripple, counts = {}, {}, {}, {}, {}
for name, (start, stop) in LEVELS.items():
    out, cycles = settled(wave, "v(out)", start, stop)
    source, _ = settled(wave, "v(src)", start, stop)
    pin, _ = settled(wave, "v(inp)", start, stop)
    outs[name], diffs[name], errors[name], counts[name] = out, pin - out, (out - source) * 1e3, cycles[2]
    if cycles[2]:
        ripple[name] = gm.ripple_pp(t, wave["v(out)"], cycles[0], cycles[1]) * 1e3
    print(f"level {name}: {cycles[2]} cycles, out {out:.6f} V, vD {(pin - out) * 1e3:+.4f} mV, "
          f"error {errors[name]:+.3f} mV", flush=True)

# tracking error first, so that a fault that stops the loop is still judged
for name in ("mid", "p250", "m250"):
    report(f"error_{name}_mv", errors[name])
report("error_mv", abs(gm.worst([errors[name] for name in ("mid", "p250", "m250")])))

# Leave a figure out, with its reason, where the waveform cannot give it: its row then fails for want of it
missing = []


def measure(name, compute):
    try:
        report(name, compute())
    except (gm.MeasureError, KeyError) as error:
        missing.append(name)
        print(f"{name} not measured: {error}", flush=True)


# two-level loop gain from the levels 200 mV apart
measure("loop_gain_db", lambda: gm.dc_loop_gain_db(outs["m100"], outs["p100"], diffs["m100"], diffs["p100"]))
measure("a0_full_db", lambda: gm.dc_loop_gain_db(outs["m250"], outs["p250"], diffs["m250"], diffs["p250"]))

# ripple over whole limit cycles
for name in ("mid", "p250", "m250"):
    print(f"ripple {name}: {ripple.get(name, float('nan')):.3f} mVpp", flush=True)
measure("ripple_mvpp", lambda: ripple["mid"])
measure("ripple_full_scale_mvpp", lambda: max(ripple["p250"], ripple["m250"]))

# supply power at VDD/2; ngspice gives the source current into its plus node
wave["p(vdd)"] = -wave["i(vdd)"] * wave["v(vdd)"]
measure("power_uw", lambda: settled(wave, "p(vdd)", *POWER_WINDOW)[0] * 1e6)


# settling after the supply ramp into a 5 mV band about the VDD/2 level
def settle_us():
    # Refuse a final value that still moves, because the band would then be judged against it
    final = outs["mid"]
    print(f"final {final:.6f} V over {counts['mid']} cycles", flush=True)
    before, _ = settled(wave, "v(out)", *MID_BEFORE)
    if abs(final - before) > BAND / 10:
        raise gm.MeasureError(f"out still moves by {(final - before) * 1e3:+.2f} mV between "
                              f"{MID_BEFORE[0] * 1e6:.0f} and {MID_FINAL[1] * 1e6:.0f} us, so it has not settled")
    mid = t <= MID_FINAL[1]
    settle = gm.settling_time(t[mid], wave["v(out)"][mid], final, BAND, RAMP_END)
    if RAMP_END + settle > MID_BEFORE[0]:
        raise gm.MeasureError(f"out settles {settle * 1e6:.1f} us after the ramp, later than "
                              f"{(MID_BEFORE[0] - RAMP_END) * 1e6:.0f} us, too close to the final-value windows")
    return settle * 1e6


measure("settle_us", settle_us)
if missing:
    print(f"follow: {len(missing)} figure(s) not measured: {', '.join(missing)}", flush=True)
