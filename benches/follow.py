# follow post script
from postlib import gm, load, report, settled

wave = load("follow.txt", ["time", "v(src)", "v(inp)", "v(out)", "v(xdut.xbuf.xp)"])

# settle windows, last 10 us of each level
levels = {"mid": (30e-6, 40e-6), "high": (66e-6, 76e-6), "low": (107e-6, 117e-6)}
errors, outs, diffs = {}, {}, {}
for name, (start, stop) in levels.items():
    out, cycles = settled(wave, "v(out)", start, stop)
    source, _ = settled(wave, "v(src)", start, stop)
    pin, _ = settled(wave, "v(inp)", start, stop)
    errors[name] = (out - source) * 1e3
    outs[name], diffs[name] = out, pin - out
    print(f"level {name}: {cycles[2]} cycles, out {out:.6f} V, error {errors[name]:+.3f} mV", flush=True)

# worst error and gain from the outer levels
for name, value in errors.items():
    report(f"error_{name}_mv", value)
report("error_mv", abs(gm.worst(list(errors.values()))))
# A wrong loop sign leaves A0 undefined, but error_mv above still judges the row
try:
    report("a0_full_db", gm.dc_loop_gain_db(outs["low"], outs["high"], diffs["low"], diffs["high"]))
except gm.MeasureError as error:
    print(f"a0_full_db not measured: {error}", flush=True)
