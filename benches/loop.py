# loop command bench
import argparse
import math
import sys

from ngspice_run import MAX_STEP, simulate
from postlib import gm, report

TARGET_VD = 15e-3
SETTLE = 30e-6
FIRST_GUESS = 100e3
VECTORS = ["v(inp)", "v(out)"]


def tone_run(name, freq, amplitude, loaded, periods_settle=1, periods_measure=3, fixture_text=None,
             max_step=None):
    """Sine of the given source amplitude on VDD/2; return the loop gain L = out / vD and |vD| at freq.

    fixture_text and max_step pass to simulate(), for a follower other than the drawn buffer.
    """
    start = SETTLE + periods_settle / freq
    stop = start + periods_measure / freq
    body = "\n".join([
        "* DC ramp then sine",
        "vdc mid 0 pwl(0 0 10u {vdd/2})",
        f"vsig src mid sin(0 {amplitude:.6g} {freq:.6g} {SETTLE:.6g})",
    ])
    step = 1 / (freq * 400)
    wave = simulate(name, body, VECTORS, stop + 0.05 / freq, step, loaded, fixture_text=fixture_text,
                    max_step=max_step or min(step, MAX_STEP))
    t = wave["time"]
    vd = wave["v(inp)"] - wave["v(out)"]
    magnitude, phase = gm.gain_phase(t, wave["v(out)"], vd, freq, start, stop)
    vd_amplitude = abs(gm.tone(t, vd, freq, start, stop))
    print(f"{name}: {freq / 1e3:.2f} kHz, source {amplitude * 1e3:.2f} mV, |vD| {vd_amplitude * 1e3:.2f} mV, "
          f"|L| {magnitude:.4f}, phase {phase:.2f} deg", flush=True)
    return magnitude, phase, vd_amplitude


def source_for(freq, ref_freq, ref_mag, ref_phase):
    # Scale the reference point as a single pole to aim |vD| at the target
    loop = ref_mag * ref_freq / freq * complex(math.cos(math.radians(ref_phase)), math.sin(math.radians(ref_phase)))
    return TARGET_VD * abs(1 + loop)


def crossing_points(loaded, prefix=""):
    """First pass, then three tones about the crossing at |vD| near 15 mV.

    Returns the first pass as (magnitude, phase) and, for each factor, (freq, magnitude, phase, |vD|, source).
    """
    mag0, phase0, _ = tone_run(f"{prefix}pass0", FIRST_GUESS, 20e-3, loaded)
    crossing = FIRST_GUESS * mag0
    points = {}
    for factor in (0.7, 1.0, 1.4):
        freq = crossing * factor
        amplitude = source_for(freq, FIRST_GUESS, mag0, phase0)
        points[factor] = (freq, *tone_run(f"{prefix}point_{factor:.1f}", freq, amplitude, loaded), amplitude)
    return (mag0, phase0), points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--unloaded", action="store_true", help="leave the 20 pF load off")
    loaded = not parser.parse_args().unloaded

    # first pass, then three points about the crossing
    (mag0, phase0), points = crossing_points(loaded)
    freqs = [points[k][0] for k in sorted(points)]
    gbw, phase = gm.unity_crossing(freqs, [points[k][1] for k in sorted(points)], [points[k][2] for k in sorted(points)])

    # crossing again at half the amplitude
    freq = points[1.0][0]
    half = tone_run("half", freq, points[1.0][4] / 2, loaded)
    gbw_half, _ = gm.unity_crossing(freqs, [points[0.7][1], half[0], points[1.4][1]],
                                    [points[0.7][2], half[1], points[1.4][2]])
    spread = abs(gbw_half / gbw - 1) * 100

    report("gbw_khz", gbw / 1e3)
    report("phase_margin_deg", gm.phase_margin(phase))
    report("gbw_half_amplitude_khz", gbw_half / 1e3)
    report("gbw_amplitude_spread_pct", spread)
    report("vd_min_mv", min(p[3] for p in points.values()) * 1e3)
    if spread > 5:
        print(f"loop: GBW moves {spread:.1f} % between the two amplitudes, over the 5 % allowed", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
