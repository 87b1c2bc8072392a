# calibrate post script
from postlib import gm, load, report, settled

BITS = [f"v(trim{bit})" for bit in range(7)]
SETTLE = 20e-6
WINDOW = 20e-6

wave = load("calibrate.txt", ["time", "v(vdd)", "v(src)", "v(out)", "v(cal)", "v(cal_done)", "v(xdut.xbuf.xp)", *BITS[::-1]])
t = wave["time"]
vdd = float(wave["v(vdd)"][-1])

# find the request and the end of the calibration
start = gm.crossings(t, wave["v(cal)"], vdd / 2, "rise")
if len(start) == 0:
    raise gm.MeasureError("cal never rose")
done = gm.crossings(t, wave["v(cal_done)"], vdd / 2, "rise")
done = done[done > start[0]]
if len(done) == 0:
    raise gm.MeasureError(f"cal_done did not rise by {t[-1] * 1e6:.0f} us")
if t[-1] - done[0] < SETTLE + WINDOW:
    raise gm.MeasureError(f"cal_done rose at {done[0] * 1e6:.1f} us, too late to read the residual before {t[-1] * 1e6:.0f} us")
print(f"calibration from {start[0] * 1e6:.2f} us to {done[0] * 1e6:.2f} us", flush=True)

# read the code at the end
bits = [int(wave[name][-1] > vdd / 2) for name in BITS]
magnitude = sum(bit << index for index, bit in enumerate(bits[:6]))
code = -magnitude if bits[6] else magnitude

# average out against the source over whole cycles after the loop has closed again
wave["error"] = wave["v(out)"] - wave["v(src)"]
residual, (t0, t1, count) = settled(wave, "error", t[-1] - WINDOW, t[-1])
print(f"residual over {count} cycles from {t0 * 1e6:.1f} to {t1 * 1e6:.1f} us", flush=True)

report("cal_time_us", (done[0] - start[0]) * 1e6)
report("code", code)
report("residual_signed_mv", residual * 1e3)
report("residual_mv", abs(residual) * 1e3)
