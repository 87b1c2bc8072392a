# ripple post script
from postlib import gm, limit_cycles, load, report

wave = load("ripple.txt", ["time", "v(out)", "v(xdut.xbuf.xp)"])
t = wave["time"]

# peak-to-peak over whole cycles, last 10 us of each level
ripple = {}
for name, (start, stop) in {"mid": (32e-6, 42e-6), "high": (68e-6, 78e-6), "low": (111e-6, 121e-6)}.items():
    t0, t1, count = limit_cycles(wave, start, stop)
    ripple[name] = gm.ripple_pp(t, wave["v(out)"], t0, t1) * 1e3
    print(f"level {name}: {count} cycles, ripple {ripple[name]:.3f} mVpp", flush=True)

report("ripple_mvpp", ripple["mid"])
report("ripple_high_mvpp", ripple["high"])
report("ripple_low_mvpp", ripple["low"])
report("ripple_full_scale_mvpp", max(ripple["high"], ripple["low"]))
