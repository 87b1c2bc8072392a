# Crossings summary
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlib import RunError, SimLog, bench_figures, netlist_sentence, write  # noqa: E402

# bench, figure and column heading
COLUMNS = [
    ("follow", "loop_gain_db", "loop gain (dB)"),
    ("loop", "gbw_khz", "GBW (kHz)"),
    ("loop", "phase_margin_deg", "PM (deg)"),
    ("loop_unloaded", "gbw_khz", "GBW unloaded (kHz)"),
    ("loop_unloaded", "phase_margin_deg", "PM unloaded (deg)"),
    ("follow", "ripple_mvpp", "ripple (mVpp)"),
    ("follow", "ripple_full_scale_mvpp", "full-scale ripple (mVpp)"),
    ("node", "tau_x_us", "tau_x (us)"),
    ("delay", "t_d_ns", "t_d (ns)"),
    ("cm_loop", "dead_zone_mv", "dead zone (mV)"),
    ("cm_loop", "gm_us", "Gm (uS)"),
    ("cm_loop", "i_cm_ua", "I_cm (uA)"),
    ("drive", "i_up_ratio_high", "I_up ratio"),
    ("drive", "i_dn_ratio_low", "I_dn ratio"),
]


def corners(config):
    """The corners that the configuration itself defines, without those of the files it includes."""
    path = Path(config)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    entries = tomllib.loads(path.read_text()).get("corner", [])
    if not entries:
        raise RunError(f"{path} defines no corner")
    return entries


def condition(corner):
    passives = f"res/cap {corner.get('res', 'typ')}"
    if corner.get("cap", "typ") != corner.get("res", "typ"):
        passives = f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="the --out folder of signoff sim; its log is FOLDER.log")
    parser.add_argument("--config", default="signoff/extra/crossings.toml")
    parser.add_argument("--list-corners", metavar="CONFIG", help="print the corners of CONFIG, with commas, and stop")
    parser.add_argument("--output")
    args = parser.parse_args()

    try:
        # List the corners for make
        if args.list_corners:
            print(",".join(corner["name"] for corner in corners(args.list_corners)))
            return 0
        if not args.folder or not args.output:
            parser.error("a run folder and --output are needed")
        entries = corners(args.config)
        folder = Path(args.folder)
        log = SimLog(folder.with_name(folder.name + ".log"))
        netlist = netlist_sentence(folder, list(dict.fromkeys(bench for bench, _, _ in COLUMNS)))
    except RunError as error:
        print(f"crossings_summary: {error}", file=sys.stderr, flush=True)
        return 1

    # Fill one row a corner, a failed bench giving its reason in every cell it owns
    rows, failed = [], 0
    for corner in entries:
        name = corner["name"]
        runs = {bench: bench_figures(folder, log, bench, name) for bench in dict.fromkeys(b for b, _, _ in COLUMNS)}
        cells = []
        for bench, figure, _ in COLUMNS:
            values, reason = runs[bench]
            if figure in values:
                cells.append(f"{values[figure]:.4g}")
            else:
                cells.append(f"failed: {reason or 'no ' + figure}".replace("|", "/"))
                failed += 1
        print(f"{name}: " + ", ".join(f"{figure} {cell}" for (_, figure, _), cell in zip(COLUMNS, cells)), flush=True)
        rows.append(f"| {name} | {condition(corner)} | " + " | ".join(cells) + " |")

    lines = [
        "# Block and loop figures at the crossings",
        "",
        "The locked corners (tt, slow_cold and fast_hot) run in CI, and so do the rows that bind at "
        "ss_hot_res_bcs and ff_cold_res_wcs, through `signoff/crossings_ci.toml`. The corners below cross the ranges of the "
        "specification in the other directions: fast transistors at low supply, the rhigh resistors and MIM "
        "capacitors skewed against the transistors at both ends of the temperature range, and the two mixed "
        "process corners. Each block's shortest bench runs once at each of them, with `follow`, `loop` and "
        "`loop_unloaded` on the whole follower. A cell that reads failed gives the reason that the run printed.",
        "",
        netlist,
        "",
        "| corner | conditions | " + " | ".join(heading for _, _, heading in COLUMNS) + " |",
        "|---|---|" + "---|" * len(COLUMNS),
        *rows,
        "",
    ]

    # Quote the rows as signoff judged them
    if log.rows:
        lines += ["signoff sim judged the rows at the crossings as follows.", "", "| row | status | figure |",
                  "|---|---|---|"]
        lines += [f"| {row} | {status} | {text.replace('|', '/')} |" for row, status, text in log.rows]
        lines.append("")
    lines += log.run_section("crossings")
    write(args.output, "\n".join(lines))
    if failed:
        print(f"crossings_summary: {failed} of {len(rows) * len(COLUMNS)} figures are missing", file=sys.stderr,
              flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
