# Start-up ramp summary
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlib import RunError, SimLog, bench_figures, netlist_sentence, write  # noqa: E402

# ramp, bench and the row that judges it
RAMPS = [("1 us", "startup_1us", "startup_ramp_1us"), ("10 us", "follow", "startup"),
         ("1 ms", "startup_1ms", "startup_ramp_1ms")]
FIGURE = "settle_us"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of signoff sim; its log is FOLDER.log")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    try:
        folder = Path(args.folder)
        log = SimLog(folder.with_name(folder.name + ".log"))
        netlist = netlist_sentence(folder, [bench for _, bench, _ in RAMPS])
    except RunError as error:
        print(f"startup_summary: {error}", file=sys.stderr, flush=True)
        return 1

    # Collect each ramp's settle time and the status that signoff gave its row
    statuses = {name: status for name, status, _ in log.rows}
    table, failed, tracked = [], 0, False
    for ramp, bench, row in RAMPS:
        values, reason = bench_figures(folder, log, bench, args.corner)
        if FIGURE in values:
            cell = f"{values[FIGURE]:.4g}"
            tracked |= values[FIGURE] == 0
        else:
            cell = f"failed: {reason or 'no ' + FIGURE}"
            failed += 1
        print(f"{ramp} ramp ({bench}): {cell}", flush=True)
        table.append(f"| {ramp} | `{bench}` | {cell.replace('|', '/')} | {statuses.get(row, 'not judged')} |")

    lines = [
        "# Start-up after a supply ramp",
        "",
        "The follower has no start-up circuit, so it must come up from any supply ramp on its own. "
        "Each bench ramps the supply from 0 V to VDD, with the input following VDD/2, and measures the time from "
        "the end of the ramp until `out` stays within 5 mV of its final value. The final value is the average of "
        "`out` over whole limit cycles in a late window. The 10 us ramp is the `follow` bench of "
        "`signoff/follower.toml` that CI runs. It holds the input at VDD/2 until 50 us and takes the final value "
        "from 40 to 50 us, before the input steps to its DC levels. "
        "The 1 us and 1 ms ramps are the benches of `signoff/extra/ramps.toml`, which run for 250 us after the ramp "
        "and take the last 20 us.",
        "",
        f"{netlist[:-1]}, at {args.corner}.",
        "",
        *(["A settle time of 0 means that `out` was inside the band when the ramp ended, because it tracked "
           "the ramp.", ""] if tracked else []),
        "| ramp | bench | settle time after the ramp (us) | row |",
        "|---|---|---|---|",
        *table,
        "",
        *log.run_section("startup-ramps"),
    ]
    write(args.output, "\n".join(lines))
    if failed:
        print(f"startup_summary: {failed} of {len(RAMPS)} ramps printed no settle time", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
