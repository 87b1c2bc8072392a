# Bench post-script helpers
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import glowmeasure as gm  # noqa: E402


def run_dir():
    # Fail when the run folder is unknown rather than read a stale file elsewhere
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise gm.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, vectors):
    return gm.read_wrdata(run_dir() / name, names=vectors)


def limit_cycles(wave, start, stop, clock="v(xdut.xbuf.xp)", min_cycles=3):
    """(t0, t1, count) of the whole limit cycles of the clock node inside [start, stop], about its mean."""
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    level = float(wave[clock][window].mean())
    return gm.whole_cycles(t, wave[clock], level, start, stop, min_cycles=min_cycles)


def settled(wave, node, start, stop, clock="v(xdut.xbuf.xp)", min_cycles=3):
    """Average of a node over whole limit cycles of the clock node inside [start, stop].

    A stopped limit cycle is itself a fault of the circuit, and the node then holds still, so the
    plain average over the window is returned with a count of zero cycles and the bench goes on to
    print a figure that the row can judge.
    """
    t = wave["time"]
    try:
        t0, t1, count = limit_cycles(wave, start, stop, clock, min_cycles)
    except gm.TooFewCycles:
        print(f"no limit cycle in {start * 1e6:.0f} to {stop * 1e6:.0f} us, plain average taken", flush=True)
        return gm.cycle_average(t, wave[node], start, stop), (start, stop, 0)
    return gm.cycle_average(t, wave[node], t0, t1), (t0, t1, count)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)
