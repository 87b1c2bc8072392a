# startup post script
from postlib import gm, load, report, settled

RAMP_END = 10e-6
STOP = 60e-6
FINAL_WINDOW = 10e-6
wave = load("startup.txt", ["time", "v(out)", "v(xdut.xp)"])

# final value over the last 10 us, then the 5 mV band
final, cycles = settled(wave, "v(out)", STOP - FINAL_WINDOW, STOP)
print(f"final {final:.6f} V over {cycles[2]} cycles", flush=True)
settle = gm.settling_time(wave["time"], wave["v(out)"], final, 5e-3, RAMP_END)

# Refuse a settling that ends within one window of the final-value window, because the
# final value may then still be moving and the band would be judged against it.
if RAMP_END + settle > STOP - 2 * FINAL_WINDOW:
    raise gm.MeasureError(f"out settles {settle * 1e6:.1f} us after the ramp, later than "
                          f"{(STOP - 2 * FINAL_WINDOW - RAMP_END) * 1e6:.0f} us, too close to the final-value window")
report("settle_us", settle * 1e6)
