"""Datasheet plot tests"""

import importlib.util
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "extra" / "plots.py"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
RunError = plots.RunError

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
FUNDAMENTAL = 100.0
HARMONICS_DB = {2: -50.0, 3: -40.0, 5: -66.0, 9: -80.0}
WINDOW = (0.02, 0.06)
UNITY = 60e3
TAIL = 2e-6
SETTLE_US = TAIL * 1e6 * math.log(10.0)
CYCLES = 9
EXTRACTED = "* The cells of bench x\n* gf_buffer, extracted by Magic\n"


def write_wrdata(path, columns):
    """Write columns {name: array} as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# model run with known harmonics


def model_log(folder, lines):
    """Add lines to the model bench's command.log, which holds both the THD and the transistor tones."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "command.log"
    text = log.read_text() if log.is_file() else "model: running ngspice\n"
    log.write_text(text + "\n".join(lines) + "\n")
    (folder / "command.log.cmd").write_text("cd . && python3 benches/model.py\n")


def model_run(root, corner="tt", source_peak=0.25, window=WINDOW, lines=None, garble=False):
    folder = root / "spec" / "model" / corner
    t = np.linspace(0.0, 0.065, 26001)
    omega = 2 * np.pi * FUNDAMENTAL
    peak = 0.249
    out = 0.6 + peak * np.sin(omega * t - 0.01) + 0.05 * np.exp(-t / 1e-3)
    for order, level in HARMONICS_DB.items():
        out += peak * 10 ** (level / 20) * np.sin(order * omega * t + 0.3 * order)
    write_wrdata(folder / "thd.txt", {"time": t, "v(src)": 0.6 + source_peak * np.sin(omega * t), "v(out)": out})
    if garble:
        text = (folder / "thd.txt").read_text().splitlines()
        text[500] = text[500].rsplit(" ", 1)[0] + " 6.0000000000e-0x"
        (folder / "thd.txt").write_text("\n".join(text) + "\n")
    if lines is None:
        lines = [f"thd_window_start_s = {window[0]}", f"thd_window_stop_s = {window[1]}"]
    model_log(folder, lines)
    return folder


def expected_thd():
    return 100 * math.sqrt(sum(10 ** (level / 10) for level in HARMONICS_DB.values()))


def test_harmonic_levels_of_known_signal(tmp_path):
    model_run(tmp_path)
    result = plots.read_thd(tmp_path, "tt")
    for order in range(1, 10):
        level = result["levels"][order - 1]
        if order == 1:
            assert level == 0.0
        elif order in HARMONICS_DB:
            assert level == pytest.approx(HARMONICS_DB[order], abs=0.01)
        else:
            assert level < -120
    assert result["thd"] == pytest.approx(expected_thd(), rel=1e-3)


def test_thd_agrees_with_the_bench(tmp_path):
    model_run(tmp_path, lines=["thd_window_start_s = 0.02", "thd_window_stop_s = 0.06",
                               f"thd_pct = {expected_thd():.4g}"])
    assert plots.read_thd(tmp_path, "tt")["thd"] == pytest.approx(expected_thd(), rel=1e-3)


def test_thd_disagrees_with_the_bench(tmp_path):
    model_run(tmp_path, lines=["thd_window_start_s = 0.02", "thd_window_stop_s = 0.06",
                               f"thd_pct = {2 * expected_thd():.4g}"])
    with pytest.raises(RunError, match=r"command\.log: thd_pct is printed as"):
        plots.read_thd(tmp_path, "tt")


def test_thd_window_of_partial_periods(tmp_path):
    model_run(tmp_path, window=(0.02, 0.0605))
    with pytest.raises(RunError, match=r"thd\.txt: .*not a whole number"):
        plots.read_thd(tmp_path, "tt")


def test_thd_window_line_missing(tmp_path):
    model_run(tmp_path, lines=["thd_window_start_s = 0.02"])
    with pytest.raises(RunError, match=r"command\.log: no 'thd_window_stop_s = \.\.\.' line"):
        plots.read_thd(tmp_path, "tt")


def test_thd_window_line_garbled(tmp_path):
    model_run(tmp_path, lines=["thd_window_start_s = 0.02", "thd_window_stop_s = 60 ms"])
    with pytest.raises(RunError, match=r"command\.log:3: cannot parse"):
        plots.read_thd(tmp_path, "tt")


def test_thd_waveform_missing(tmp_path):
    folder = model_run(tmp_path)
    (folder / "thd.txt").unlink()
    with pytest.raises(RunError, match=r"thd\.txt: waveform file not found"):
        plots.read_thd(tmp_path, "tt")


def test_thd_waveform_garbled(tmp_path):
    model_run(tmp_path, garble=True)
    with pytest.raises(RunError, match=r"thd\.txt:501: column 3 is not a number"):
        plots.read_thd(tmp_path, "tt")


def test_thd_source_amplitude_checked(tmp_path):
    model_run(tmp_path, source_peak=0.2)
    with pytest.raises(RunError, match=r"v\(src\) holds 200\.0 mV"):
        plots.read_thd(tmp_path, "tt")


def test_thd_corner_missing(tmp_path):
    model_run(tmp_path, "tt")
    with pytest.raises(RunError, match=r"model/slow_cold is missing"):
        plots.read_thd(tmp_path, "slow_cold")


# loop run with a known crossing


def loop_gain(freq):
    """A loop gain that falls as 1/f and loses 20 deg a decade, -105 deg at UNITY."""
    return UNITY / freq, -105.0 - 20.0 * math.log10(freq / UNITY)


def tone_line(name, freq, magnitude, phase, vd=0.015):
    return (f"{name}: {freq / 1e3:.2f} kHz, source 20.00 mV, |vD| {vd * 1e3:.2f} mV, "
            f"|L| {magnitude:.4f}, phase {phase:.2f} deg")


def loop_run(root, corner="tt", skew=None, drop=None, garbled=None, figures=True):
    folder = root / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)

    # Write the sequence deck as the bench does, with the half tone last
    tones = [(f"transistor_point_{factor:.1f}", UNITY * factor, 0.02) for factor in (0.7, 1.0, 1.4)]
    tones.append(("transistor_half", UNITY, 0.01))
    schedule = loop.tone_schedule(tones, plots.PERIODS_SETTLE, plots.PERIODS_MEASURE)
    deck = ["* transistor_points", "vdc mid 0 {vdd/2}", loop.tone_source(schedule), ".end", ""]
    (folder / "transistor_points.sp").write_text("\n".join(deck))

    # Play each tone over its own span with the known loop gain, after the first pass
    vd_peak = 0.015
    times, inputs, outputs = [np.linspace(0.0, loop.SETTLE, 201)], [], []
    inputs.append(0.6 + 0 * times[0])
    outputs.append(0.6 + 0 * times[0])
    lines = [tone_line("transistor_pass0", loop.FIRST_GUESS, *loop_gain(loop.FIRST_GUESS))]
    for name, freq, _, begin, _, stop in schedule:
        magnitude, phase = loop_gain(freq)
        # Keep the end of each tone, so that the sample after it belongs to the next one
        t = np.linspace(begin, stop, 2401)[1:]
        omega = 2 * np.pi * freq
        vd = vd_peak * np.sin(omega * (t - begin))
        out = 0.6 + magnitude * vd_peak * np.sin(omega * (t - begin) + math.radians(phase))
        times.append(t)
        inputs.append(out + vd)
        outputs.append(out)
        if skew and name in skew:
            magnitude += skew[name]
        lines.append(tone_line(name, freq, magnitude, phase, vd_peak))
    write_wrdata(folder / "transistor_points.txt", {"time": np.concatenate(times), "v(inp)": np.concatenate(inputs),
                                                    "v(out)": np.concatenate(outputs)})
    if garbled:
        lines[2] = garbled

    # Print the model's own tones a fifth off the transistors, which the plot must leave out
    for name, freq, *_ in schedule[:3]:
        magnitude, phase = loop_gain(freq)
        lines.append(tone_line(name.replace("transistor_", "model_"), freq, 1.2 * magnitude, phase - 10))
    if figures:
        lines += [f"transistor_gbw_khz = {UNITY / 1e3:.4g}", "transistor_phase_margin_deg = 75"]
    lines += [f"model_gbw_khz = {1.2 * UNITY / 1e3:.4g}", "model_phase_margin_deg = 65"]
    model_log(folder, lines)
    if drop:
        (folder / drop).unlink()
    return folder


def test_loop_points_measured_again(tmp_path):
    loop_run(tmp_path)
    result = plots.read_loop(tmp_path, "tt")
    assert len(result["freqs"]) == 3
    assert result["gbw"] == pytest.approx(UNITY, rel=1e-5)
    assert result["margin"] == pytest.approx(75.0, abs=1e-3)
    for freq, magnitude, phase in zip(result["freqs"], result["magnitudes"], result["phases"]):
        assert magnitude == pytest.approx(loop_gain(freq)[0], rel=1e-4)
        assert phase == pytest.approx(loop_gain(freq)[1], abs=0.01)


def test_loop_log_disagrees(tmp_path):
    loop_run(tmp_path, skew={"transistor_point_1.0": 0.01})
    with pytest.raises(RunError, match=r"command\.log: transistor_point_1\.0 \|L\| is printed as"):
        plots.read_loop(tmp_path, "tt")


def test_loop_waveform_missing(tmp_path):
    loop_run(tmp_path, drop="transistor_points.txt")
    with pytest.raises(RunError, match=r"transistor_points\.txt is missing"):
        plots.read_loop(tmp_path, "tt")


def test_loop_deck_missing(tmp_path):
    loop_run(tmp_path, drop="transistor_points.sp")
    with pytest.raises(RunError, match=r"transistor_points\.sp is missing"):
        plots.read_loop(tmp_path, "tt")


def test_loop_tone_missing_from_deck(tmp_path):
    folder = loop_run(tmp_path)
    deck = folder / "transistor_points.sp"
    deck.write_text("\n".join(line for line in deck.read_text().splitlines() if "tone transistor_point_1.4 " not in line))
    with pytest.raises(RunError, match=r"transistor_points\.sp: no tone transistor_point_1\.4, command\.log prints it"):
        plots.read_loop(tmp_path, "tt")


def test_loop_tone_garbled_in_deck(tmp_path):
    folder = loop_run(tmp_path)
    deck = folder / "transistor_points.sp"
    text = deck.read_text().splitlines()
    text = [line.replace("sin(0 ", "sin(") if "tone transistor_point_1.0 " in line else line for line in text]
    deck.write_text("\n".join(text))
    with pytest.raises(RunError, match=r"tone transistor_point_1\.0 has 3 values"):
        plots.read_loop(tmp_path, "tt")


def test_loop_tone_line_garbled(tmp_path):
    # Line 4 follows the header, the first pass and transistor_point_0.7
    loop_run(tmp_path, garbled="transistor_point_1.0: 60.00 kHz, source 20.00 mV, |vD| 15.00 mV, |L| one, "
                               "phase -105 deg")
    with pytest.raises(RunError, match=r"command\.log:4: cannot parse the tone line"):
        plots.read_loop(tmp_path, "tt")


def test_loop_figures_missing(tmp_path):
    loop_run(tmp_path, figures=False)
    with pytest.raises(RunError, match=r"command\.log: no 'transistor_gbw_khz = \.\.\.' line"):
        plots.read_loop(tmp_path, "tt")


# start-up run with a known settling time


def startup_run(root, corner="tt", settle_us=SETTLE_US, vdd="1.2", second_vdd=None, ramp="10u", cycles=CYCLES):
    folder = root / "spec" / "follow" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)

    # Write the run deck as signoff does, the corner's parameters around the deck's own lines
    ramp_line = [f".param supply_ramp={ramp}"] if ramp else []
    (folder / "run.sp").write_text("\n".join([
        f"* run at {corner}, {vdd} V, 27 C", f".param vdd={vdd}", ".include cells.spice", *ramp_line,
        "vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})", "vss vss 0 0",
        "vsrc src 0 pwl(0 0 10u {vdd/2} 50u {vdd/2} 51u {vdd/2+0.25} 100u {vdd/2+0.25})",
        ".control", "tran 5n 100u 0 2n uic", ".endc", f".param vdd={second_vdd or vdd}",
        ".param " + " ".join(f"signoff_spare{n}=0" for n in range(3)), ".end", ""]))

    # Settle after the ramp, then step up by 250 mV at 50 us as the deck's input does
    t = np.linspace(0.0, 100e-6, 10001)
    step = 0.25 * np.clip((t - 50e-6) / 1e-6, 0.0, 1.0)
    source = np.minimum(t / 10e-6, 1.0) * 0.6 + step
    out = np.where(t < 10e-6, 0.55 * t / 10e-6, 0.6 - 0.05 * np.exp(-(t - 10e-6) / TAIL)) + step
    write_wrdata(folder / "follow.txt", {
        "time": t, "v(src)": source, "v(inp)": out + 1e-5, "v(out)": out,
        "v(xdut.xbuf.xp)": 0.3 + 0.01 * np.sin(2e6 * np.pi * (t - 0.25e-6)),
        "i(vdd)": -50e-6 + 0 * t, "v(vdd)": np.minimum(t / 10e-6, 1.0) * 1.2})
    (folder / "post.log").write_text("\n".join([
        f"level mid: {cycles} cycles, out 0.600000 V, vD +0.0100 mV, error +0.000 mV",
        "error_mid_mv = 0", "loop_gain_db = 61.2", "ripple mid: 1.500 mVpp", "ripple_mvpp = 1.5",
        "power_uw = 60", f"final 0.600000 V over {cycles} cycles", f"settle_us = {settle_us:.4g}", ""]))
    (folder / "post.log.cmd").write_text("cd . && python3 benches/follow.py\n")
    return folder


def test_supply_ramp_read_from_deck(tmp_path):
    folder = startup_run(tmp_path, "slow_cold", vdd="1.08")
    conditions, ramp = plots.supply_ramp(folder / "run.sp")
    assert conditions == "slow_cold, 1.08 V, 27 C"
    assert ramp == [(0.0, 0.0), (pytest.approx(10e-6), 1.08)]


def test_supply_parameters_disagree(tmp_path):
    folder = startup_run(tmp_path, second_vdd="1.32")
    with pytest.raises(RunError, match=r"run\.sp: found 2 different \.param vdd values"):
        plots.supply_ramp(folder / "run.sp")


def test_supply_ramp_parameter_missing(tmp_path):
    folder = startup_run(tmp_path, ramp=None)
    with pytest.raises(RunError, match=r"run\.sp: found 0 different \.param supply_ramp values"):
        plots.supply_ramp(folder / "run.sp")


def test_startup_settling_measured_again(tmp_path):
    startup_run(tmp_path)
    result = plots.read_startup(tmp_path, "tt")
    # The made-up 2 us tail is still 15 nV below 0.6 V when the 40 to 50 us window opens
    assert result["final"] == pytest.approx(0.6, abs=1e-7)
    assert result["settle"] * 1e6 == pytest.approx(SETTLE_US, rel=1e-3)
    assert result["ramp_end"] == pytest.approx(10e-6)
    assert result["time"][-1] <= 50e-6


def test_startup_log_disagrees(tmp_path):
    startup_run(tmp_path, settle_us=9.0)
    with pytest.raises(RunError, match=r"post\.log: settle_us is printed as 9"):
        plots.read_startup(tmp_path, "tt")


def test_startup_cycles_disagree(tmp_path):
    startup_run(tmp_path, cycles=CYCLES + 1)
    with pytest.raises(RunError, match=rf"post\.log: the final value is printed over {CYCLES + 1} cycles"):
        plots.read_startup(tmp_path, "tt")


def test_startup_waveform_garbled(tmp_path):
    folder = startup_run(tmp_path)
    lines = (folder / "follow.txt").read_text().splitlines()
    lines[10] = lines[10] + " 0.5"
    (folder / "follow.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match=r"follow\.txt:11: 8 columns, header has 7"):
        plots.read_startup(tmp_path, "tt")


# offset samples


OFFSETS = [-3.32, 1.25, 0.4, -0.75, 2.1]


def mismatch_run(root, offsets=OFFSETS, sigma=None):
    for index, offset in enumerate(offsets, 1):
        folder = root / "spec" / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={index} method=gear\n.end\n")
        (folder / "post.log").write_text(f"averaged over 12 cycles\noffset_mv = {offset:.4g}\n")
        (folder / "post.log.cmd").write_text("cd . && python3 benches/offset.py\n")
    value = np.std(offsets, ddof=1) if sigma is None else sigma
    (root / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\noffset_sigma,\"tt, sigma of {len(offsets)} samples\",{value},mV,configured\n")


def test_offset_samples_read(tmp_path):
    mismatch_run(tmp_path)
    result = plots.read_offset(tmp_path, "tt", len(OFFSETS))
    assert result["mean"] == pytest.approx(np.mean(OFFSETS))
    assert result["sigma"] == pytest.approx(np.std(OFFSETS, ddof=1))


def test_offset_sample_count(tmp_path):
    mismatch_run(tmp_path)
    with pytest.raises(RunError, match=r"5 offset samples at tt, 300 expected"):
        plots.read_offset(tmp_path, "tt", 300)


def test_offset_sample_without_figure(tmp_path):
    mismatch_run(tmp_path)
    (tmp_path / "spec" / "offset" / "tt_sample_3" / "post.log").write_text("averaged over 12 cycles\n")
    with pytest.raises(RunError, match=r"tt_sample_3: the post script printed no offset_mv"):
        plots.read_offset(tmp_path, "tt", len(OFFSETS))


def test_offset_sigma_disagrees(tmp_path):
    mismatch_run(tmp_path, sigma=3.0)
    with pytest.raises(RunError, match=r"values\.csv: offset_sigma \(mV\) is printed as 3"):
        plots.read_offset(tmp_path, "tt", len(OFFSETS))


# whole script


def whole_run(root):
    run, mismatch = root / "run", root / "mismatch"
    for corner in CORNERS:
        model_run(run, corner)
        loop_run(run, corner)
        startup_run(run, corner)
    mismatch_run(mismatch)
    return run, mismatch


def arguments(run, mismatch, output, *names):
    return ["--run", str(run), "--mismatch", str(mismatch), "--output", str(output),
            "--samples", str(len(OFFSETS)), *names]


def test_every_plot_drawn(tmp_path, capsys):
    run, mismatch = whole_run(tmp_path)
    output = tmp_path / "plots"
    assert plots.main(arguments(run, mismatch, output)) == 0
    for name in plots.FIGURES:
        path = output / f"{name}.png"
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
    assert not list(output.glob("*.partial.png"))
    printed = capsys.readouterr().out
    assert f"wrote {output / 'thd.png'}" in printed
    assert f"read {run / 'spec' / 'model' / 'fast_hot'}" in printed
    assert f"read {run / 'spec' / 'follow' / 'fast_hot'}" in printed


def test_no_plot_drawn_when_a_run_is_missing(tmp_path, capsys):
    run, mismatch = whole_run(tmp_path)
    (run / "spec" / "follow" / "fast_hot" / "follow.txt").unlink()
    output = tmp_path / "plots"
    assert plots.main(arguments(run, mismatch, output, "loop", "startup")) == 1
    assert not output.exists()
    assert "fast_hot/follow.txt: waveform file not found" in capsys.readouterr().err


def test_unknown_figure_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--output", str(tmp_path), "bode"])
