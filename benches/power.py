# power post script
from postlib import load, report, settled

wave = load("power.txt", ["time", "i(vdd)", "v(vdd)", "v(xdut.xbuf.xp)"])

# supply power over whole limit cycles; ngspice gives the source current into its plus node
wave["p(vdd)"] = -wave["i(vdd)"] * wave["v(vdd)"]
power, cycles = settled(wave, "p(vdd)", 30e-6, 50e-6)
print(f"averaged over {cycles[2]} cycles", flush=True)
report("power_uw", power * 1e6)
