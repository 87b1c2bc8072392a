# loop command bench
import argparse
import math
import sys

from ngspice_run import MAX_STEP, simulate
from postlib import gm, report

TARGET_VD = 15e-3
FIRST_GUESS = 100e3

# First tone 15 us into the warm start, then one settle period and one measured period a tone.
# Against three measured periods, GBW moved by at most 0.1 % and the phase margin by at most 0.3 deg
# (design notes).
SETTLE = 15e-6
SETTLE_PERIODS = 1
MEASURE_PERIODS = 1

FACTORS = (0.7, 1.0, 1.4)
MAX_SPREAD_PCT = 5
VECTORS = ["v(inp)", "v(out)"]


def tone_schedule(tones, periods_settle, periods_measure):
    """(label, freq, amplitude, begin, start, stop) of tones played back to back from SETTLE."""
    schedule, begin = [], SETTLE
    for label, freq, amplitude in tones:
        start = begin + periods_settle / freq
        stop = start + periods_measure / freq
        schedule.append((label, freq, amplitude, begin, start, stop))
        begin = stop
    return schedule


def tone_source(schedule):
    """The vsig line of one tone, or a B source that plays several back to back.

    Every tone lasts whole periods and starts at phase zero, so the source is switched at a rising zero
    crossing and stays continuous.
    """
    if len(schedule) == 1:
        _, freq, amplitude, begin, _, _ = schedule[0]
        return f"vsig src mid sin(0 {amplitude:.6g} {freq:.6g} {begin:.6g})"
    lines = [f"* tone {label} sin(0 {amplitude:.12g} {freq:.12g} {begin:.12g})"
             for label, freq, amplitude, begin, _, _ in schedule]
    terms = [f"time < {schedule[0][3]:.12g} ? 0"]
    for index, (_, freq, amplitude, begin, _, _) in enumerate(schedule):
        wave = f"{amplitude:.12g} * sin({2 * math.pi * freq:.17g} * (time - {begin:.12g}))"
        if index + 1 < len(schedule):
            terms.append(f"time < {schedule[index + 1][3]:.12g} ? {wave}")
        else:
            terms.append(wave)
    lines.append("bsig src mid v = " + "\n+ : ".join(terms))
    return "\n".join(lines)


def tone_sequence(name, tones, loaded, periods_settle=SETTLE_PERIODS, periods_measure=MEASURE_PERIODS,
                  fixture_text=None, max_step=None):
    """Sines of (label, freq, source amplitude) on VDD/2, one after the other in one run.

    Each tone keeps its own settle and measured periods. Returns, per tone, the loop gain L = out / vD
    and |vD| at its frequency as (magnitude, phase, |vD|).
    fixture_text and max_step pass to simulate(), for a follower other than the drawn buffer.
    """
    schedule = tone_schedule(tones, periods_settle, periods_measure)
    body = "\n".join([
        "* VDD/2 then sine",
        "vdc mid 0 {vdd/2}",
        tone_source(schedule),
    ])
    step = 1 / (max(freq for _, freq, _ in tones) * 400)
    last = schedule[-1]
    wave = simulate(name, body, VECTORS, last[5] + 0.05 / last[1], step, loaded, fixture_text=fixture_text,
                    max_step=max_step or min(step, MAX_STEP))
    t = wave["time"]
    vd = wave["v(inp)"] - wave["v(out)"]

    # Measure each tone over its own window
    results = []
    for label, freq, amplitude, _, start, stop in schedule:
        magnitude, phase = gm.gain_phase(t, wave["v(out)"], vd, freq, start, stop)
        vd_amplitude = abs(gm.tone(t, vd, freq, start, stop))
        print(f"{label}: {freq / 1e3:.2f} kHz, source {amplitude * 1e3:.2f} mV, |vD| {vd_amplitude * 1e3:.2f} mV, "
              f"|L| {magnitude:.4f}, phase {phase:.2f} deg", flush=True)
        results.append((magnitude, phase, vd_amplitude))
    return results


def tone_run(name, freq, amplitude, loaded, periods_settle=SETTLE_PERIODS, periods_measure=MEASURE_PERIODS,
             fixture_text=None, max_step=None):
    """One sine of the given source amplitude on VDD/2; return (|L|, phase, |vD|) at freq."""
    return tone_sequence(name, [(name, freq, amplitude)], loaded, periods_settle, periods_measure,
                         fixture_text, max_step)[0]


def source_for(freq, ref_freq, ref_mag, ref_phase):
    # Scale the reference point as a single pole to aim |vD| at the target
    loop = ref_mag * ref_freq / freq * complex(math.cos(math.radians(ref_phase)), math.sin(math.radians(ref_phase)))
    return TARGET_VD * abs(1 + loop)


def crossing_points(loaded, prefix=""):
    """First pass, then three tones about the crossing at |vD| near 15 mV and the middle one at half its
    source amplitude, in one run after the first pass.

    Returns, for each factor, (freq, magnitude, phase, |vD|, source), and the half tone as
    (magnitude, phase, |vD|).
    """
    mag0, phase0, _ = tone_run(f"{prefix}pass0", FIRST_GUESS, 20e-3, loaded)
    crossing = FIRST_GUESS * mag0
    tones = []
    for factor in FACTORS:
        freq = crossing * factor
        tones.append((f"{prefix}point_{factor:.1f}", freq, source_for(freq, FIRST_GUESS, mag0, phase0)))
    _, freq, amplitude = tones[FACTORS.index(1.0)]
    tones.append((f"{prefix}half", freq, amplitude / 2))

    results = tone_sequence(f"{prefix}points", tones, loaded)
    points = {factor: (freq, *result, amplitude)
              for factor, (_, freq, amplitude), result in zip(FACTORS, tones, results)}
    return points, results[len(FACTORS)]


def crossing_figures(points, half):
    """GBW and phase at the crossing of the three points, and GBW with the middle one at half amplitude."""
    freqs = [points[k][0] for k in sorted(points)]
    gbw, phase = gm.unity_crossing(freqs, [points[k][1] for k in sorted(points)], [points[k][2] for k in sorted(points)])
    gbw_half, _ = gm.unity_crossing(freqs, [points[0.7][1], half[0], points[1.4][1]],
                                    [points[0.7][2], half[1], points[1.4][2]])
    return gbw, phase, gbw_half


def amplitude_spread_ok(name, gbw, gbw_half):
    """Report the half-amplitude GBW and its spread; False where the spread is over the 5 % allowed."""
    spread = abs(gbw_half / gbw - 1) * 100
    report("gbw_half_amplitude_khz", gbw_half / 1e3)
    report("gbw_amplitude_spread_pct", spread)
    if spread > MAX_SPREAD_PCT:
        print(f"{name}: GBW moves {spread:.1f} % between the two amplitudes, over the {MAX_SPREAD_PCT} % allowed",
              flush=True)
        return False
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--unloaded", action="store_true", help="leave the 20 pF load off")
    loaded = not parser.parse_args().unloaded

    # first pass, then three points about the crossing and the half tone in one run
    points, half = crossing_points(loaded)
    gbw, phase, gbw_half = crossing_figures(points, half)

    report("gbw_khz", gbw / 1e3)
    report("phase_margin_deg", gm.phase_margin(phase))
    report("vd_min_mv", min(p[3] for p in points.values()) * 1e3)
    return 0 if amplitude_spread_ok("loop", gbw, gbw_half) else 1


if __name__ == "__main__":
    sys.exit(main())
