# Datasheet curves
import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import postlib  # noqa: E402
from loop import MEASURE_PERIODS as PERIODS_MEASURE, SETTLE_PERIODS as PERIODS_SETTLE  # noqa: E402
from offset_summary import samples as offset_samples  # noqa: E402
from postlib import gm  # noqa: E402
from runlib import RunError, bench_netlist, figures  # noqa: E402

FIGURES = ("loop", "startup", "offset", "thd")
CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
WIDTH, HEIGHT, DPI = 800, 500, 100
SIZE_LIMIT = 100_000
PALETTE = 64

# transistor tones of benches/model.py, run through benches/loop.py
TONE_PREFIX = "transistor_"
POINTS_RUN = f"{TONE_PREFIX}points"

# final value and band of benches/follow.py
FINAL_WINDOW = (40e-6, 50e-6)
BAND = 5e-3

OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 300
OFFSET_LIMIT_MV = 4.0

# stimulus of the model bench
THD_FUNDAMENTAL = 100.0
THD_SOURCE_PEAK = 0.25
THD_SOURCE_TOLERANCE = 0.02
THD_HARMONICS = 9
THD_LIMIT_PCT = 1.0
THD_FLOOR_DB = -160.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
TONE_SOURCE = re.compile(r"^\*\s+tone\s+(\S+)\s+sin\(([^)]*)\)\s*$", re.IGNORECASE | re.MULTILINE)
TONE = re.compile(r"^([\w.]+): (\S+) kHz, source (\S+) mV, \|vD\| (\S+) mV, \|L\| (\S+), phase (\S+) deg$")
SUPPLY = re.compile(r"^vdd\s+vdd\s+0\s+pwl\(([^)]*)\)\s*$", re.IGNORECASE | re.MULTILINE)
PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
PARAM_NAME = re.compile(r"^\{(\w+)\}$")
CONDITIONS = re.compile(r"^\* run at (.+)$")
FINAL = re.compile(r"^final (\S+) V over (\d+) cycles$", re.MULTILINE)


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path.read_text()


def folder_of(path):
    path = Path(path)
    if not path.is_dir():
        raise RunError(f"{path} is missing")
    return path


def spice_number(token, where):
    """Value of a SPICE number with an optional scale suffix."""
    match = SPICE_NUMBER.fullmatch(token.strip())
    if not match:
        raise RunError(f"{where}: cannot read {token!r} as a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise RunError(f"{where}: {token!r} is not finite")
    return value


def printed(log, values, name):
    if name not in values:
        raise RunError(f"{log}: no '{name} = ...' line")
    return values[name]


def check_agrees(log, what, computed, shown, tolerance):
    if abs(computed - shown) > tolerance:
        raise RunError(f"{log}: {what} is printed as {shown:.6g}, the waveform gives {computed:.6g}")


def waveform(path, names):
    try:
        return gm.read_wrdata(path, names=names)
    except gm.MeasureError as error:
        raise RunError(str(error)) from None


def netlist_word(run, bench):
    return {"the extracted layout": "extracted layout", "the schematic": "schematic"}[bench_netlist(run, bench)]


# loop gain


def tone_lines(log):
    """{run name: (kHz, source mV, |vD| mV, |L|, phase deg)} of the tone lines of a command.log."""
    found = {}
    for number, line in enumerate(text_of(log).splitlines(), 1):
        if " kHz, source " not in line:
            continue
        match = TONE.fullmatch(line.strip())
        if not match:
            raise RunError(f"{log}:{number}: cannot parse the tone line {line.strip()!r}")
        if match[1] in found:
            raise RunError(f"{log}:{number}: {match[1]} is printed twice")
        try:
            found[match[1]] = tuple(float(value) for value in match.groups()[1:])
        except ValueError:
            raise RunError(f"{log}:{number}: cannot parse the tone line {line.strip()!r}") from None
    return found


def tone_sources(deck):
    """{tone name: (amplitude, frequency, start)} of the tones that a loop deck plays back to back."""
    tones = {}
    for name, values in TONE_SOURCE.findall(text_of(deck)):
        words = values.split()
        if len(words) != 4:
            raise RunError(f"{deck}: tone {name} has {len(words)} values, expected offset, amplitude, frequency, start")
        _, amplitude, freq, start = (spice_number(word, deck) for word in words)
        if freq <= 0:
            raise RunError(f"{deck}: the frequency {freq!r} of tone {name} is not positive")
        if name in tones:
            raise RunError(f"{deck}: tone {name} is given twice")
        tones[name] = (amplitude, freq, start)
    if not tones:
        raise RunError(f"{deck}: no '* tone NAME sin(...)' lines")
    return tones


def loop_point(wave, data, source):
    """(frequency, |L|, phase deg, |vD|) of one tone of a loop run, measured again from its waveform."""
    _, freq, begin = source
    start = begin + PERIODS_SETTLE / freq
    stop = start + PERIODS_MEASURE / freq
    vd = wave["v(inp)"] - wave["v(out)"]
    try:
        magnitude, phase = gm.gain_phase(wave["time"], wave["v(out)"], vd, freq, start, stop)
        vd_amplitude = abs(gm.tone(wave["time"], vd, freq, start, stop))
    except gm.MeasureError as error:
        raise RunError(f"{data}: {error}") from None
    return freq, magnitude, phase, vd_amplitude


def read_loop(run, corner):
    folder = folder_of(Path(run) / "spec" / "model" / corner)
    log = folder / "command.log"
    lines = tone_lines(log)

    # Pair every transistor point of the sequence run with its command.log line, leaving out the model's own tones
    deck, data = folder / f"{POINTS_RUN}.sp", folder / f"{POINTS_RUN}.txt"
    sources = tone_sources(deck)
    point = f"{TONE_PREFIX}point_"
    names = sorted(name for name in sources if name.startswith(point))
    logged = sorted(name for name in lines if name.startswith(point))
    for name in logged:
        if name not in names:
            raise RunError(f"{deck}: no tone {name}, command.log prints it")
    for name in names:
        if name not in logged:
            raise RunError(f"{log}: no tone line for {name}")
    if len(names) < 2:
        raise RunError(f"{deck}: {len(names)} point tones, at least two needed")
    if not data.is_file():
        raise RunError(f"{data} is missing")
    wave = waveform(data, ["time", "v(inp)", "v(out)"])

    # Measure each point again and compare with the printed line
    points = []
    for name in names:
        freq, magnitude, phase, vd_amplitude = loop_point(wave, data, sources[name])
        freq_khz, _, vd_mv, shown_magnitude, shown_phase = lines[name]
        check_agrees(log, f"{name} frequency (kHz)", freq / 1e3, freq_khz, 0.01)
        check_agrees(log, f"{name} |vD| (mV)", vd_amplitude * 1e3, vd_mv, 0.01)
        check_agrees(log, f"{name} |L|", magnitude, shown_magnitude, 1e-4)
        check_agrees(log, f"{name} phase (deg)", phase, shown_phase, 0.01)
        points.append((freq, magnitude, phase))
    points.sort()

    # Find the crossing as the bench does
    freqs, magnitudes, phases = (np.array(column) for column in zip(*points))
    try:
        gbw, phase_at_unity = gm.unity_crossing(freqs, magnitudes, phases)
    except gm.MeasureError as error:
        raise RunError(f"{folder}: {error}") from None
    margin = gm.phase_margin(phase_at_unity)
    values = figures(log)
    gbw_name, margin_name = f"{TONE_PREFIX}gbw_khz", f"{TONE_PREFIX}phase_margin_deg"
    check_agrees(log, gbw_name, gbw / 1e3, printed(log, values, gbw_name), 1e-3 * gbw / 1e3)
    check_agrees(log, margin_name, margin, printed(log, values, margin_name), 0.01)
    print(f"read {folder}: {len(points)} points, GBW {gbw / 1e3:.2f} kHz, PM {margin:.2f} deg, "
          "as command.log prints", flush=True)
    return {"freqs": freqs, "magnitudes": magnitudes, "phases": phases, "gbw": gbw,
            "phase_at_unity": phase_at_unity, "margin": margin}


def draw_loop(plt, data, caption):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    for corner, point in data.items():
        color = COLORS.get(corner)
        label = f"{corner}: GBW {point['gbw'] / 1e3:.1f} kHz, PM {point['margin']:.1f} deg"
        freqs_khz, gbw_khz = point["freqs"] / 1e3, point["gbw"] / 1e3
        gain_axes.semilogx(freqs_khz, 20 * np.log10(point["magnitudes"]), "o-", color=color, label=label)
        phase_axes.semilogx(freqs_khz, point["phases"], "o-", color=color)

        # Mark the unity crossing and the margin
        gain_axes.axvline(gbw_khz, color=color, linestyle=":", linewidth=1)
        phase_axes.axvline(gbw_khz, color=color, linestyle=":", linewidth=1)
        phase_axes.plot([gbw_khz], [point["phase_at_unity"]], "x", color=color, markersize=9, mew=2)
        phase_axes.annotate(f"PM {point['margin']:.1f}", (gbw_khz, point["phase_at_unity"]),
                            textcoords="offset points", xytext=(6, 6), color=color, fontsize=8)
    gain_axes.axhline(0, color="black", linewidth=0.8)
    gain_axes.set_ylabel("|L| (dB)")
    gain_axes.set_title(f"Loop gain from the transistor tones ({caption})", fontsize=10)
    gain_axes.legend(fontsize=8)
    phase_axes.set_ylabel("phase of L (deg)")
    phase_axes.set_xlabel("frequency (kHz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.4)
    for formatter in (phase_axes.xaxis.set_major_formatter, phase_axes.xaxis.set_minor_formatter):
        formatter(plt.FuncFormatter(lambda value, _: f"{value:g}"))
    return figure


# start-up


def parameter(text, name, deck):
    """Value of a .param of the deck, which every line that sets it must give alike."""
    values = set()
    for line in PARAM_LINE.findall(text):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if key.lower() == name.lower():
                values.add(spice_number(value, deck))
    if len(values) != 1:
        raise RunError(f"{deck}: found {len(values)} different .param {name} values, expected one")
    return values.pop()


def pwl_value(token, text, deck):
    match = PARAM_NAME.fullmatch(token)
    if match:
        return parameter(text, match[1], deck)
    return spice_number(token, deck)


def supply_ramp(deck):
    """(conditions, [(time, volts)]) of the supply ramp in a start-up deck."""
    text = text_of(deck)
    first = text.splitlines()[0] if text else ""
    match = CONDITIONS.match(first)
    if not match:
        raise RunError(f"{deck}: the title line does not give the corner")
    conditions = match[1]

    # Read the pwl pairs, each {name} from its .param lines
    sources = SUPPLY.findall(text)
    if len(sources) != 1:
        raise RunError(f"{deck}: found {len(sources)} pwl supply sources, expected one")
    words = sources[0].split()
    if len(words) < 4 or len(words) % 2:
        raise RunError(f"{deck}: the supply pwl holds {len(words)} values, expected time and value pairs")
    ramp = [(pwl_value(time, text, deck), pwl_value(value, text, deck))
            for time, value in zip(words[::2], words[1::2])]

    # Check that the level is VDD
    vdd = parameter(text, "vdd", deck)
    if ramp[-1][1] != vdd:
        raise RunError(f"{deck}: the supply ends at {ramp[-1][1]:g} V, not at .param vdd={vdd:g}")
    return conditions, ramp


def read_startup(run, corner):
    folder = folder_of(Path(run) / "spec" / "follow" / corner)
    conditions, ramp = supply_ramp(folder / "run.sp")
    ramp_end = ramp[-1][0]
    data = folder / "follow.txt"
    wave = waveform(data, ["time", "v(src)", "v(inp)", "v(out)", "v(xdut.xbuf.xp)", "i(vdd)", "v(vdd)"])

    # Cut the run at the end of the VDD/2 window, because the input steps after it
    span = wave["time"] <= FINAL_WINDOW[1]
    time, out = wave["time"][span], wave["v(out)"][span]

    # Settle as the post script does
    try:
        final, cycles = postlib.settled(wave, "v(out)", *FINAL_WINDOW)
        settle = gm.settling_time(time, out, final, BAND, ramp_end)
    except gm.MeasureError as error:
        raise RunError(f"{data}: {error}") from None

    # Compare with the post script's log
    log = folder / "post.log"
    text = text_of(log)
    finals = FINAL.findall(text)
    if len(finals) != 1:
        raise RunError(f"{log}: found {len(finals)} 'final ... V over ... cycles' lines, expected one")
    check_agrees(log, "final (V)", final, float(finals[0][0]), 2e-6)
    if int(finals[0][1]) != cycles[2]:
        raise RunError(f"{log}: the final value is printed over {finals[0][1]} cycles, the waveform holds {cycles[2]}")
    shown = printed(log, figures(log), "settle_us")
    check_agrees(log, "settle_us", settle * 1e6, shown, max(1e-3 * shown, 1e-3))
    print(f"read {folder}: final {final:.6f} V over {cycles[2]} cycles, settled {settle * 1e6:.2f} us after "
          "the ramp, as post.log prints", flush=True)
    return {"time": time, "out": out, "ramp": ramp, "final": final, "settle": settle,
            "ramp_end": ramp_end, "conditions": conditions}


def draw_startup(plt, data, caption):
    figure, (wave_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI,
                                                   gridspec_kw={"height_ratios": [3, 2]})
    for corner, start in data.items():
        color = COLORS.get(corner)
        time_us = start["time"] * 1e6
        ramp_time, ramp_level = zip(*start["ramp"])
        ramp_time = np.append(np.array(ramp_time) * 1e6, time_us[-1])
        ramp_level = np.append(ramp_level, ramp_level[-1])
        wave_axes.plot(time_us, start["out"], color=color, linewidth=0.8, label=f"out, {start['conditions']}")
        wave_axes.plot(ramp_time, ramp_level, color=color, linestyle="--", linewidth=0.8)
        settled_at = (start["ramp_end"] + start["settle"]) * 1e6
        error_axes.plot(time_us, (start["out"] - start["final"]) * 1e3, color=color, linewidth=0.6,
                        label=f"{corner}: settled {start['settle'] * 1e6:.1f} us after the ramp")
        error_axes.axvline(settled_at, color=color, linestyle=":", linewidth=1)
    wave_axes.plot([], [], color="gray", linestyle="--", label="vdd (dashed)")
    wave_axes.set_ylabel("volts")
    wave_axes.set_title(f"Start-up after a {data[next(iter(data))]['ramp_end'] * 1e6:g} us supply ramp ({caption})",
                        fontsize=10)
    wave_axes.legend(fontsize=7, loc="lower right")
    error_axes.axhspan(-BAND * 1e3, BAND * 1e3, color="gold", alpha=0.3, label=f"±{BAND * 1e3:g} mV band")
    error_axes.set_ylim(-5 * BAND * 1e3, 5 * BAND * 1e3)
    error_axes.set_ylabel("out - final (mV)")
    error_axes.set_xlabel("time (us)")
    error_axes.legend(fontsize=7, loc="lower right")
    for axes in (wave_axes, error_axes):
        axes.grid(True, linewidth=0.4)
    return figure


# offset


def read_offset(mismatch, corner=OFFSET_CORNER, count=OFFSET_SAMPLES):
    folder = folder_of(mismatch)
    records = offset_samples(folder, corner)
    if len(records) != count:
        raise RunError(f"{folder}: {len(records)} offset samples at {corner}, {count} expected")
    offsets = np.array([offset for _, _, offset in records])
    mean, sigma = float(offsets.mean()), gm.sigma(offsets)

    # Compare with the sigma that signoff sim wrote
    table = folder / "spec" / "values.csv"
    rows = [line.split(",") for line in text_of(table).splitlines()[1:] if line.startswith("offset_sigma,")]
    if len(rows) != 1:
        raise RunError(f"{table}: found {len(rows)} offset_sigma rows, expected one")
    try:
        shown = float(rows[0][-3])
    except (ValueError, IndexError):
        raise RunError(f"{table}: cannot read the offset_sigma row {','.join(rows[0])!r}") from None
    check_agrees(table, "offset_sigma (mV)", sigma, shown, 1e-3 * shown)
    print(f"read {folder}: {len(records)} samples at {corner}, mean {mean:+.3f} mV, sigma {sigma:.3f} mV, "
          "as values.csv gives", flush=True)
    return {"offsets": offsets, "mean": mean, "sigma": sigma, "corner": corner}


def draw_offset(plt, data, caption):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    offsets = data["offsets"]
    reach = max(math.ceil(np.abs(offsets).max()), OFFSET_LIMIT_MV) + 1
    bins = np.arange(-reach, reach + 0.25, 0.5)
    axes.hist(offsets, bins=bins, color="tab:blue", edgecolor="white",
              label=f"{offsets.size} samples: mean {data['mean']:+.2f} mV, sigma {data['sigma']:.2f} mV")
    for side in (-1, 1):
        axes.axvline(side * OFFSET_LIMIT_MV, color="tab:red", linestyle="--",
                     label=f"±{OFFSET_LIMIT_MV:g} mV, the sigma limit" if side > 0 else None)
    axes.set_xlabel("offset, out - source (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset under mismatch at {data['corner']} ({caption})", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.4)
    return figure


# harmonic distortion of the model


def harmonic_levels(t, y, fundamental, start, stop, count=THD_HARMONICS):
    """Amplitudes of y at 1 to count times the fundamental over [start, stop]."""
    return np.array([abs(gm.tone(t, y, order * fundamental, start, stop)) for order in range(1, count + 1)])


def read_thd(run, corner):
    folder = folder_of(Path(run) / "spec" / "model" / corner)
    log = folder / "command.log"
    values = figures(log)
    start = printed(log, values, "thd_window_start_s")
    stop = printed(log, values, "thd_window_stop_s")
    data = folder / "thd.txt"
    wave = waveform(data, ["time", "v(src)", "v(out)"])

    # Check the stimulus, then measure the output harmonics
    time, out = wave["time"], wave["v(out)"]
    try:
        source = abs(gm.tone(time, wave["v(src)"], THD_FUNDAMENTAL, start, stop))
        amplitudes = harmonic_levels(time, out, THD_FUNDAMENTAL, start, stop)
        thd = gm.thd_percent(time, out, THD_FUNDAMENTAL, start, stop, range(2, THD_HARMONICS + 1))
    except gm.MeasureError as error:
        raise RunError(f"{data}: {error}") from None
    if abs(source / THD_SOURCE_PEAK - 1) > THD_SOURCE_TOLERANCE:
        raise RunError(f"{data}: v(src) holds {source * 1e3:.1f} mV at {THD_FUNDAMENTAL:g} Hz, "
                       f"{THD_SOURCE_PEAK * 1e3:g} mV expected")
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-300) / amplitudes[0])

    # Compare with the bench's own figure where it prints one
    if "thd_pct" in values:
        check_agrees(log, "thd_pct", thd, values["thd_pct"], 1e-3 * values["thd_pct"] + 1e-6)
        note = ", as command.log prints"
    else:
        note = ", command.log prints no thd_pct"
    print(f"read {folder}: window {start:g} to {stop:g} s, fundamental {amplitudes[0] * 1e3:.2f} mV, "
          f"THD to the {THD_HARMONICS}th harmonic {thd:.4g} %{note}", flush=True)
    print("  harmonics (dB re fundamental): "
          + ", ".join(f"{order} {level:.1f}" for order, level in enumerate(levels[1:], 2)), flush=True)
    return {"levels": levels, "thd": thd}


def draw_thd(plt, data, caption):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    orders = np.arange(1, THD_HARMONICS + 1)
    lowest = min(float(np.min(result["levels"])) for result in data.values())
    floor = max(THD_FLOOR_DB, min(-100.0, 20 * math.floor(lowest / 20)))
    width = 0.8 / len(data)
    for index, (corner, result) in enumerate(data.items()):
        heights = np.maximum(result["levels"], floor) - floor
        axes.bar(orders + (index - (len(data) - 1) / 2) * width, heights, width, bottom=floor,
                 color=COLORS.get(corner), label=f"{corner}: THD {result['thd']:.3g} %")
    limit_db = 20 * math.log10(THD_LIMIT_PCT / 100)
    axes.axhline(limit_db, color="black", linestyle="--", linewidth=0.8,
                 label=f"{THD_LIMIT_PCT:g} % THD limit ({limit_db:.0f} dB, all harmonics together)")
    axes.set_xticks(orders, [f"{order * THD_FUNDAMENTAL:g}" for order in orders])
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("v(out) harmonic re fundamental (dB)")
    axes.set_title(f"Harmonics for a {THD_SOURCE_PEAK * 1e3:g} mV, {THD_FUNDAMENTAL:g} Hz input ({caption})",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, axis="y", linewidth=0.4)
    return figure


# output


def pyplot():
    try:
        import matplotlib
        import PIL  # noqa: F401
    except ImportError as error:
        raise RunError(f"{error.name} is missing: install the plots extra (pip install -e '.[plots]')") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path, run):
    """Write a figure through a temporary file, so that a failed or oversized plot leaves no PNG behind."""
    from PIL import Image, PngImagePlugin

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.png")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # Store the plot with a 64-colour palette, which makes the file about four times smaller
    image = Image.open(buffer)
    if image.size != (WIDTH, HEIGHT):
        raise RunError(f"{path}: the plot came out {image.size[0]} x {image.size[1]} px, not {WIDTH} x {HEIGHT}")
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Software", "benches/extra/plots.py")
    notes.add_text("Source", str(run))
    image.convert("RGB").quantize(colors=PALETTE).save(partial, format="png", optimize=True, pnginfo=notes)
    size = partial.stat().st_size
    if size >= SIZE_LIMIT:
        partial.unlink()
        raise RunError(f"{path}: the plot takes {size} bytes, over the {SIZE_LIMIT} allowed")
    partial.replace(path)
    print(f"wrote {path} ({WIDTH} x {HEIGHT} px, {size / 1e3:.1f} kB)", flush=True)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from recorded signoff sim runs.")
    parser.add_argument("figures", nargs="*", help=f"figures to draw, default all of {', '.join(FIGURES)}")
    parser.add_argument("--run", default="build/signoff/follower", help="run folder of the follower benches")
    parser.add_argument("--mismatch", default="build/signoff/mismatch", help="run folder of the offset samples")
    parser.add_argument("--output", default="doc/plots")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the run folder, comma-separated")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="offset samples that the run must hold")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.figures) - set(FIGURES))
    if unknown:
        parser.error(f"unknown figure {', '.join(unknown)}, choose from {', '.join(FIGURES)}")
    chosen = [name for name in FIGURES if name in (args.figures or FIGURES)]
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    try:
        # Read every figure's runs before drawing any
        plt = pyplot()
        run = Path(args.run)
        inputs = {}
        if "loop" in chosen:
            inputs["loop"] = ({corner: read_loop(run, corner) for corner in corners},
                              f"{netlist_word(run, 'model')}, run {run}")
        if "startup" in chosen:
            inputs["startup"] = ({corner: read_startup(run, corner) for corner in corners},
                                 f"{netlist_word(run, 'follow')}, run {run}")
        if "offset" in chosen:
            mismatch = Path(args.mismatch)
            inputs["offset"] = (read_offset(mismatch, OFFSET_CORNER, args.samples),
                                f"{netlist_word(mismatch, 'offset')}, run {mismatch}")
        if "thd" in chosen:
            inputs["thd"] = ({corner: read_thd(run, corner) for corner in corners}, f"model, run {run}")

        # Draw them
        drawers = {"loop": draw_loop, "startup": draw_startup, "offset": draw_offset, "thd": draw_thd}
        for name, (data, caption) in inputs.items():
            save(plt, drawers[name](plt, data, caption), Path(args.output) / f"{name}.png",
                 args.mismatch if name == "offset" else run)
    except (RunError, gm.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
