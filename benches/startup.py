# startup post script
from postlib import gm, load, report, settled

RAMP_END = 10e-6
wave = load("startup.txt", ["time", "v(out)", "v(xdut.xp)"])

# final value over the last 20 us, then the 5 mV band
final, cycles = settled(wave, "v(out)", 80e-6, 100e-6)
print(f"final {final:.6f} V over {cycles[2]} cycles", flush=True)
report("settle_us", gm.settling_time(wave["time"], wave["v(out)"], final, 5e-3, RAMP_END) * 1e6)
