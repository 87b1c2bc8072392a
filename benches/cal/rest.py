# rest post script
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from postlib import gm, run_dir, report, settled  # noqa: E402

wave = gm.read_wrdata(run_dir() / "rest.txt")
clock = "v(xdut.xbuf.xp)" if "v(xdut.xbuf.xp)" in wave else "v(xdut.xp)"

# average over whole limit cycles
wave["p(vdd)"] = -wave["i(vdd)"] * wave["v(vdd)"]
wave["error"] = wave["v(out)"] - wave["v(src)"]
power, cycles = settled(wave, "p(vdd)", 40e-6, 60e-6, clock)
error, _ = settled(wave, "error", 40e-6, 60e-6, clock)
print(f"averaged over {cycles[2]} cycles of {clock}", flush=True)
report("power_uw", power * 1e6, 6)
report("error_mv", error * 1e3, 6)
if "v(xdut.sense)" in wave:
    report("sense_max_v", float(wave["v(xdut.sense)"][wave["time"] > 20e-6].max()))
