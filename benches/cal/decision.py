# decision post script
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from postlib import gm, load, report  # noqa: E402

AUTOZERO_CYCLES = 16
INTEGRATION_CYCLES = 32

names = ["time", "v(src)", "v(xdut.xbuf.inpx)", "v(inp)", "v(out)", "v(xdut.clk)", "v(xdut.sense)",
         "v(xdut.az)", "v(xdut.fb_en)", "i(vdd)"]
wave = load("decision.txt", names)
t = wave["time"]
vdd = float(wave["v(xdut.fb_en)"][t < 40e-6].max())


def at(node, when):
    return float(np.interp(when, t, wave[node]))


# find the decision window
fb = gm.crossings(t, wave["v(xdut.fb_en)"], vdd / 2, "both")
az_fall = gm.crossings(t, wave["v(xdut.az)"], vdd / 2, "fall")
t_open, t_close = fb[fb > 20e-6][0], fb[fb > 20e-6][1]
t_release = az_fall[0]
clock = gm.crossings(t, wave["v(xdut.clk)"], vdd / 2, "rise", hysteresis=0.1)
print(f"loop opened at {t_open * 1e6:.2f} us, auto-zero released at {t_release * 1e6:.2f} us, "
      f"closed at {t_close * 1e6:.2f} us", flush=True)

# closed-loop offset over whole cycles before the loop opens
t0, t1, cycles = gm.whole_cycles(t, wave["v(xdut.clk)"], vdd / 2, 28e-6, t_open - 0.1e-6, hysteresis=0.1)
series = at("v(xdut.xbuf.inpx)", t0) - at("v(inp)", t0)
pins = gm.cycle_average(t, wave["v(out)"] - wave["v(inp)"], t0, t1)
source = gm.cycle_average(t, wave["v(out)"] - wave["v(src)"], t0, t1)
print(f"closed loop over {cycles} cycles, input offset {series * 1e3:.3f} mV", flush=True)

# auto-zero and integration counted in clock cycles
autozero = int(np.sum((clock > t_open) & (clock < t_release)))
edges = clock[clock > t_release]
if autozero < AUTOZERO_CYCLES or edges.size < INTEGRATION_CYCLES + 1 or edges[INTEGRATION_CYCLES] > t_close:
    raise gm.MeasureError(f"window too short: {autozero} auto-zero cycles, "
                          f"{edges.size} clock edges after the release")
t_start, t_end = edges[0], edges[INTEGRATION_CYCLES]
period = (t_end - t_start) / INTEGRATION_CYCLES
step = at("v(out)", t_end) - at("v(out)", t_start)
print(f"{autozero} auto-zero cycles, {INTEGRATION_CYCLES} integration cycles of {period * 1e9:.1f} ns", flush=True)

report("input_offset_mv", series * 1e3)
report("closed_offset_pins_mv", pins * 1e3)
report("closed_offset_source_mv", source * 1e3)
report("out_release_mv", (at("v(out)", t_start) - vdd / 2) * 1e3)
report("out_step_mv", step * 1e3)
report("sense_v", at("v(xdut.sense)", t_end))
report("period_ns", period * 1e9)
