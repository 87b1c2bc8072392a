# offset post script
from postlib import load, report, settled

wave = load("offset.txt", ["time", "v(src)", "v(out)", "v(xdut.xbuf.xp)"])

# signed offset, out minus source, over whole cycles
out, cycles = settled(wave, "v(out)", 16e-6, 22e-6)
source, _ = settled(wave, "v(src)", 16e-6, 22e-6)
print(f"averaged over {cycles[2]} cycles", flush=True)
report("offset_mv", (out - source) * 1e3)
