# Offset mismatch summary
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlib import RunError, SimLog, bench_log, figures, netlist_sentence, write  # noqa: E402

BENCH = "offset"
FIGURE = "offset_mv"
SEED = re.compile(r"(?im)^\.options?\b.*\bseed=(\d+)")


def samples(folder, corner):
    """[(index, seed, offset)] of every mismatch sample of the offset bench, in index order."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise RunError(f"{runs} is missing")
    found = []
    for run in runs.iterdir():
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", run.name)
        if not match:
            raise RunError(f"{run} is not a mismatch sample at {corner}")

        # Read the seed from the deck and the offset from the post script
        deck = run / "run.sp"
        if not deck.is_file():
            raise RunError(f"{deck} is missing")
        seeds = SEED.findall(deck.read_text())
        if len(seeds) != 1:
            raise RunError(f"{deck}: found {len(seeds)} seed options, expected one")
        values = figures(bench_log(run))
        if FIGURE not in values:
            raise RunError(f"{run}: the post script printed no {FIGURE}")
        found.append((int(match[1]), int(seeds[0]), values[FIGURE]))
    return sorted(found)


def document(log, corner, records, netlist):
    offsets = np.array([offset for _, _, offset in records])
    worst = records[int(np.argmax(np.abs(offsets)))]
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    lines = [
        "# Input offset under mismatch",
        "",
        f"The input offset of the follower is taken by the `{BENCH}` bench with `inp` fed at VDD/2 through 10 kOhm. "
        "It is the output minus the source, averaged over whole limit cycles once the output has settled, and it is signed. "
        f"Every sample draws the PDK's mismatch models at {corner} with its own fixed seed, so you get the same "
        "samples each time you run `make mismatch`.",
        "",
        netlist,
        "",
        "| figure | value |",
        "|---|---|",
        f"| samples | {len(records)} |",
        f"| mean (mV) | {mean:+.3f} |",
        f"| sigma (mV) | {sigma:.3f} |",
        f"| worst sample (mV) | {worst[2]:+.3f} (sample {worst[0]}, seed {worst[1]}) |",
        f"| least, greatest (mV) | {offsets.min():+.3f}, {offsets.max():+.3f} |",
        "",
    ]

    # Quote the rows as signoff judged them
    if log.rows:
        lines += ["signoff sim judged the offset rows as follows.", "", "| row | status | figure |", "|---|---|---|"]
        lines += [f"| {name} | {status} | {text} |" for name, status, text in log.rows]
        lines.append("")
    lines += log.run_section("mismatch")
    return "\n".join(lines), mean, sigma, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of signoff sim; its log is FOLDER.log")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples asked for")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    try:
        # Read the run and check that every sample is there
        folder = Path(args.folder)
        log = SimLog(folder.with_name(folder.name + ".log"))
        print(f"reading {args.samples} samples from {folder}", flush=True)
        try:
            records = samples(folder, args.corner)
        except RunError as error:
            fault = log.fault(BENCH, args.corner)
            raise RunError(f"{error}; signoff sim printed: {fault}" if fault else str(error)) from None
        if len(records) < args.samples:
            raise RunError(f"{len(records)} samples in {folder}, {args.samples} asked for")
        if len(records) > args.samples:
            raise RunError(f"{len(records)} samples in {folder}, more than the {args.samples} asked for")
        if len(records) < 2:
            raise RunError("a sigma needs at least two samples")

        text, mean, sigma, worst = document(log, args.corner, records, netlist_sentence(folder, [BENCH]))
    except RunError as error:
        print(f"offset_summary: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"{len(records)} samples: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, "
          f"worst {worst[2]:+.3f} mV at sample {worst[0]}", flush=True)
    write(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
