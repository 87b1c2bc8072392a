# dc_gain post script
from postlib import gm, load, report, settled

wave = load("dc_gain.txt", ["time", "v(inp)", "v(out)", "v(xdut.xbuf.xp)"])

# average the last 10 us of both levels over whole limit cycles
levels = {}
for name, (start, stop) in {"low": (40e-6, 50e-6), "high": (76e-6, 86e-6)}.items():
    out, cycles = settled(wave, "v(out)", start, stop)
    pin, _ = settled(wave, "v(inp)", start, stop)
    levels[name] = (out, pin - out)
    print(f"level {name}: {cycles[2]} cycles, out {out:.6f} V, vD {(pin - out) * 1e3:+.4f} mV", flush=True)

report("loop_gain_db", gm.dc_loop_gain_db(levels["low"][0], levels["high"][0], levels["low"][1], levels["high"][1]))
