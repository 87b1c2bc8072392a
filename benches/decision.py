# decision command bench
import sys

import numpy as np

from ngspice_run import ROOT, include_fixture, simulate
from postlib import gm, limit_cycles, report, settled

A = 16
K = 32
CODE_BITS = [f"v(trim{bit})" for bit in range(7)]

# Codes read before the decision, each held from the time given and read over its
# last 7 us (10 us for code 0), five limit cycles at slow_cold. Code 0 holds to
# 45 us because at slow_cold out creeps for about 35 us after start-up.
SURVEY = [(0, 10e-6), (1, 45e-6), (2, 55e-6), (-1, 65e-6), (-2, 75e-6)]
SURVEY_STOP = 85e-6
SURVEY_READ = 7e-6
CODE_ZERO_READ = 10e-6

# Request and read-out of the decision
CAL_RISE = 40e-6
CAL_FALL = 45e-6
SETTLE = 15e-6
WINDOW = 10e-6
MARGIN_CYCLES = 8


def follower_with_logic():
    return "\n".join(include_fixture(ROOT / "benches" / name) for name in ("follower.inc", "logic.inc"))


def survey_windows():
    """(code, start, stop) of each read window of the survey run."""
    windows = []
    for index, (code, _) in enumerate(SURVEY):
        stop = SURVEY[index + 1][1] if index + 1 < len(SURVEY) else SURVEY_STOP
        windows.append((code, stop - (CODE_ZERO_READ if code == 0 else SURVEY_READ), stop))
    return windows


def loaded_pair(offsets):
    """(sign, magnitude) with bit 0 clear, whose pair of codes holds the best code.

    offsets maps the survey's codes to out less the source. A positive code pulls out down, so the codes
    past the last surveyed one on the side of the null are extrapolated at the step between the last two.
    The sign bit is 1 for a negative code.
    """
    best = min(offsets, key=lambda code: abs(offsets[code]))
    sign = int(best < 0 or (best == 0 and offsets[0] < 0))
    step = 1 if not sign else -1
    if abs(best) == 2 and (offsets[2 * step] > 0) == (offsets[0] > 0):
        slope = offsets[step] - offsets[2 * step]
        if slope * offsets[0] > 0:
            best = step * round(2 + offsets[2 * step] / slope)
    return sign, min(abs(best), 63) & ~1


def figure_name(code):
    """Figure name of the offset at a surveyed code."""
    if code == 0:
        return "offset_code0_mv"
    return f"offset_code_{'m' if code < 0 else 'p'}{abs(code)}_mv"


def signed_code(bits):
    """Signed code of seven bits, trim0 first, sign in trim6."""
    magnitude = sum(bit << index for index, bit in enumerate(bits[:6]))
    return -magnitude if bits[6] else magnitude


def full_calibration_time(decision_time, cycle):
    """Time of a full search, from a one-decision run and the clock period during it.

    A full search makes six decisions of A + K clock cycles more than a loaded one, with the same
    start and close (the sequence test counts 3 + 7 (A + K) and 3 + (A + K) gated edges).
    """
    if decision_time <= 0 or cycle <= 0:
        raise gm.MeasureError(f"decision time {decision_time} s and cycle {cycle} s must be positive")
    return decision_time + 6 * (A + K) * cycle


def level(bit):
    """PWL text of trim_in bit over the survey, high wherever the survey's code sets it."""
    points, high = ["0 0"], False
    for code, begin in SURVEY:
        magnitude = abs(code)
        want = bool(code < 0) if bit == 6 else bool((magnitude >> bit) & 1)
        if want != high:
            before = f"{{vdd}}" if high else "0"
            after = f"{{vdd}}" if want else "0"
            points += [f"{begin * 1e6:g}u {before}", f"{begin * 1e6 + 0.01:g}u {after}"]
            high = want
    return f"pwl({' '.join(points)})" if len(points) > 1 else "0"


def survey():
    """out less the source at each code of SURVEY through trim_load, and the limit-cycle period at code 0."""
    lines = [
        ".param supply_ramp=10u",
        "vsrc src 0 pwl(0 0 10u {vdd/2})",
        "vrst rst_n 0 pwl(0 0 10u 0 10.1u {vdd})",
        "vcal cal 0 0",
        "vtrim_load trim_load 0 pwl(0 0 10u {vdd})",
    ]
    lines += [f"vtrim_in{bit} trim_in{bit} 0 {level(bit)}" for bit in range(6, -1, -1)]
    wave = simulate("survey", "\n".join(lines), ["v(src)", "v(out)", "v(xdut.xbuf.xp)", *CODE_BITS], SURVEY_STOP,
                    5e-9, fixture_text=follower_with_logic())
    wave["error"] = wave["v(out)"] - wave["v(src)"]
    vdd = float(wave["v(src)"][-1]) * 2
    offsets, cycle = {}, None
    for code, start, stop in survey_windows():
        middle = (start + stop) / 2
        index = int(np.searchsorted(wave["time"], middle))
        applied = signed_code([int(wave[name][index] > vdd / 2) for name in CODE_BITS])
        if applied != code:
            raise gm.MeasureError(f"code {applied} on the trim pins at {middle * 1e6:.1f} us, expected {code}")
        value, (t0, t1, count) = settled(wave, "error", start, stop)
        if count == 0:
            raise gm.MeasureError(f"no limit cycle at code {code}")
        offsets[code] = value
        if code == 0:
            cycle = (t1 - t0) / count
        print(f"code {code:+d}: out less the source {value * 1e3:.4f} mV over {count} cycles", flush=True)
    return offsets, cycle


def decision_body(sign, magnitude):
    """Sources that hold the loaded code from the supply ramp and request one decision."""
    bits = [(magnitude >> bit) & 1 for bit in range(6)] + [sign]
    lines = [
        ".param supply_ramp=10u",
        "vsrc src 0 pwl(0 0 10u {vdd/2})",
        "vrst rst_n 0 pwl(0 0 10u 0 10.1u {vdd})",
        f"vcal cal 0 pwl(0 0 {CAL_RISE * 1e6:g}u 0 {CAL_RISE * 1e6 + 0.1:g}u {{vdd}} "
        f"{CAL_FALL * 1e6:g}u {{vdd}} {CAL_FALL * 1e6 + 0.1:g}u 0)",
        f"vtrim_load trim_load 0 pwl(0 0 10u {{vdd}} {CAL_FALL * 1e6:g}u {{vdd}} {CAL_FALL * 1e6 + 0.1:g}u 0)",
    ]
    for bit in range(6, -1, -1):
        source = "pwl(0 0 10u {vdd})" if bits[bit] else "0"
        lines.append(f"vtrim_in{bit} trim_in{bit} 0 {source}")
    return "\n".join(lines)


def main():
    # offsets about code 0 and the pair to load
    offsets, cycle = survey()
    sign, magnitude = loaded_pair(offsets)
    loaded = -magnitude if sign else magnitude
    print(f"limit cycle {cycle * 1e6:.3f} us at code 0, loaded code {'-' if sign else '+'}{magnitude}", flush=True)

    # one decision from the loaded code
    stop = CAL_FALL + (A + K + MARGIN_CYCLES) * cycle + SETTLE + WINDOW
    vectors = ["v(src)", "v(out)", "v(cal)", "v(cal_done)", "v(xdut.xbuf.xp)", *CODE_BITS]
    wave = simulate("decision", decision_body(sign, magnitude), vectors, stop, 5e-9,
                    fixture_text=follower_with_logic())
    t = wave["time"]
    vdd = float(wave["v(cal)"].max())

    # find the request and the end of the decision
    start = gm.crossings(t, wave["v(cal)"], vdd / 2, "rise")
    done = gm.crossings(t, wave["v(cal_done)"], vdd / 2, "rise")
    if len(start) == 0:
        raise gm.MeasureError("cal never rose")
    done = done[done > start[0]]
    if len(done) == 0:
        raise gm.MeasureError(f"cal_done did not rise by {t[-1] * 1e6:.0f} us")
    if t[-1] - done[0] < SETTLE + WINDOW:
        raise gm.MeasureError(f"cal_done rose at {done[0] * 1e6:.1f} us, too late to read the residual")
    decision_time = done[0] - start[0]
    first, last, cycles = limit_cycles(wave, start[0], done[0])
    print(f"decision from {start[0] * 1e6:.2f} us to {done[0] * 1e6:.2f} us, {cycles} whole limit cycles",
          flush=True)

    # read the code and the residual after the loop has closed again
    code = signed_code([int(wave[name][-1] > vdd / 2) for name in CODE_BITS])
    if abs(code - loaded) > 1 or (magnitude and (code < 0) != bool(sign)):
        raise gm.MeasureError(f"code {code} is not a neighbour of the loaded code {loaded}")
    wave["error"] = wave["v(out)"] - wave["v(src)"]
    residual, (t0, t1, count) = settled(wave, "error", t[-1] - WINDOW, t[-1])
    print(f"residual over {count} cycles from {t0 * 1e6:.1f} to {t1 * 1e6:.1f} us", flush=True)

    for surveyed in sorted(offsets):
        report(figure_name(surveyed), offsets[surveyed] * 1e3)
    report("loaded_code", loaded)
    report("code", code)
    report("decision_time_us", decision_time * 1e6)
    report("cal_time_us", full_calibration_time(decision_time, (last - first) / cycles) * 1e6)
    report("residual_signed_mv", residual * 1e3)
    report("residual_mv", abs(residual) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
