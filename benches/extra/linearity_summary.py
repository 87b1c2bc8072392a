# Linearity summary
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runlib import RunError, SimLog, bench_figures, netlist_sentence, write  # noqa: E402
from linearity import FREQS_HZ, PEAKS_MV, label  # noqa: E402

BENCH = "linearity"


def table(folder, log, corners, heading, keys):
    """Rows of THD per sweep point, a column per corner; returns the lines and the count of missing cells."""
    lines = [f"| {heading} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    values = {corner: bench_figures(folder, log, BENCH, corner) for corner in corners}
    missing = 0
    for text, key in keys:
        cells = []
        for corner in corners:
            figures, reason = values[corner]
            if key in figures:
                cells.append(f"{figures[key]:.3f}")
            else:
                cells.append(f"failed: {(reason or 'no ' + key).replace('|', '/')}")
                missing += 1
        lines.append(f"| {text} | " + " | ".join(cells) + " |")
    return lines, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of signoff sim; its log is FOLDER.log")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    try:
        folder = Path(args.folder)
        log = SimLog(folder.with_name(folder.name + ".log"))
        netlist = netlist_sentence(folder, [BENCH])
    except RunError as error:
        print(f"linearity_summary: {error}", file=sys.stderr, flush=True)
        return 1

    peaks, missing_peaks = table(folder, log, args.corners, "peak (mV), 100 Hz",
                                 [(f"{peak}", f"thd_pct_peak_{peak}mv") for peak in PEAKS_MV])
    freqs, missing_freqs = table(folder, log, args.corners, "frequency (Hz), 250 mV peak",
                                 [(f"{freq:g}", f"thd_pct_freq_{label(freq)}hz") for freq in FREQS_HZ])
    for line in peaks + freqs:
        print(line, flush=True)

    lines = [
        "# Linearity of the averaged model",
        "",
        "The tables give the THD of the averaged Verilog-A model in the follower, with the 10 kOhm source and the "
        "20 pF load, in percent of the fundamental, from harmonics 2 to 9 over three whole periods after one "
        "period of settling. At each corner the `linearity` bench first fits the model from block runs on the "
        "drawn buffer, as the `model` bench does, and then sweeps the sine's peak at 100 Hz and its frequency at "
        "250 mV peak. The specification's limit of 1 % applies at 250 mV peak and 100 Hz, which the `model` bench "
        "judges in CI.",
        "",
        f"{netlist[:-1]} for the block runs, and the THD comes from the model fitted to them.",
        "",
        "## THD against the peak (%)",
        "",
        *peaks,
        "",
        "## THD against the frequency (%)",
        "",
        *freqs,
        "",
        *log.run_section("linearity"),
    ]
    write(args.output, "\n".join(lines))
    missing = missing_peaks + missing_freqs
    if missing:
        print(f"linearity_summary: {missing} cells have no figure", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
