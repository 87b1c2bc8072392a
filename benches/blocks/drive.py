# drive post script
import sys

from blocklib import gm, report, supply
from postlib import load

# schedule of drive.sp: output levels as fractions of VDD, or VDD/2 plus an offset in volts
LEVELS = [("0p25", 0.25, 0.0), ("0p375", 0.375, 0.0), ("0p5", 0.5, 0.0), ("0p625", 0.625, 0.0),
          ("0p75", 0.75, 0.0), ("low", 0.5, -0.25), ("high", 0.5, 0.25)]
START = 4e-6
LEVEL = 2e-6
UP = (0.5e-6, 0.9e-6)
DOWN = (1.5e-6, 1.9e-6)
SETTLED = 0.005


def state_current(t, wave, begin, window, sign, label):
    # Average over the window and check that its two halves agree
    start, stop = begin + window[0], begin + window[1]
    middle = (start + stop) / 2
    current = sign * gm.cycle_average(t, wave["i(vout)"], start, stop)
    first = sign * gm.cycle_average(t, wave["i(vout)"], start, middle)
    second = sign * gm.cycle_average(t, wave["i(vout)"], middle, stop)
    if current <= 0:
        raise gm.MeasureError(f"{label}: the stage gives {current * 1e6:.4g} uA, the wrong way or none")
    if abs(first - second) > SETTLED * current:
        raise gm.MeasureError(f"{label}: current moves from {first * 1e6:.4f} to {second * 1e6:.4f} uA "
                              "inside the window, it has not settled")
    return current


def main():
    vdd = supply()
    wave = load("drive.txt", ["time", "v(out)", "i(vout)"])
    t = wave["time"]

    # Measure each output level; ngspice gives i(vout) into the held source, so the up current is positive
    up, down = {}, {}
    for index, (name, fraction, offset) in enumerate(LEVELS):
        begin = START + index * LEVEL
        target = fraction * vdd + offset
        out = gm.cycle_average(t, wave["v(out)"], begin + UP[0], begin + DOWN[1])
        if abs(out - target) > 2e-3:
            raise gm.MeasureError(f"level {name}: out sits at {out:.4f} V, {target:.4f} V expected")
        up[name] = state_current(t, wave, begin, UP, 1, f"up at {name}")
        down[name] = state_current(t, wave, begin, DOWN, -1, f"down at {name}")
        print(f"out {target:.4f} V: up {up[name] * 1e6:.4f} uA, down {down[name] * 1e6:.4f} uA", flush=True)

    # Currents at the five levels, then the full-scale ratios from the two extra levels
    for name, _, offset in LEVELS:
        if offset == 0:
            report(f"i_up_ua_{name}", up[name] * 1e6)
    for name, _, offset in LEVELS:
        if offset == 0:
            report(f"i_dn_ua_{name}", down[name] * 1e6)
    report("i_up_ratio_high", up["high"] / up["0p5"])
    report("i_dn_ratio_low", down["low"] / down["0p5"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"drive: {error}", flush=True)
        sys.exit(1)
