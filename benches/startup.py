# startup post script
from postlib import gm, load, report, settled

RAMP_END = 10e-6
STOP = 60e-6
FINAL_WINDOW = 10e-6
BAND = 5e-3
wave = load("startup.txt", ["time", "v(out)", "v(xdut.xbuf.xp)"])

# final value over the last 10 us, then the 5 mV band
final, cycles = settled(wave, "v(out)", STOP - FINAL_WINDOW, STOP)
print(f"final {final:.6f} V over {cycles[2]} cycles", flush=True)
settle = gm.settling_time(wave["time"], wave["v(out)"], final, BAND, RAMP_END)

# Refuse a final value that still moves, because the band would then be judged against it.
# The window before the final one must agree within a tenth of the band, and the settling
# must end at least one window before it.
before, _ = settled(wave, "v(out)", STOP - 2 * FINAL_WINDOW, STOP - FINAL_WINDOW)
if abs(final - before) > BAND / 10:
    raise gm.MeasureError(f"out still moves by {(final - before) * 1e3:+.2f} mV between the last two "
                          f"{FINAL_WINDOW * 1e6:.0f} us windows, so it has not settled")
if RAMP_END + settle > STOP - 2 * FINAL_WINDOW:
    raise gm.MeasureError(f"out settles {settle * 1e6:.1f} us after the ramp, later than "
                          f"{(STOP - 2 * FINAL_WINDOW - RAMP_END) * 1e6:.0f} us, too close to the final-value window")
report("settle_us", settle * 1e6)
