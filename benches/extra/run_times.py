# Run times of a sign-off run
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlib import RunError, write  # noqa: E402

MARKERS = ("run.log.cmd", "command.log.cmd", "post.log.cmd")


def run_folders(root):
    """Every folder under root that holds one run of a bench, known by the command files signoff writes."""
    root = Path(root)
    if not root.is_dir():
        raise RunError(f"{root} is missing")
    found = sorted({marker.parent for name in MARKERS for marker in root.rglob(name)})
    if not found:
        raise RunError(f"{root} holds no bench run")
    return found


def run_seconds(folder, prefixes=("",)):
    """Seconds from the first file that signoff wrote into a run folder to the last one that changed."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir()
             if path.is_file() and path.name.startswith(prefixes)]
    if len(times) < 2:
        raise RunError(f"{folder} holds fewer than two files, so its run time is unknown")
    return max(times) - min(times)


def group(root, folder):
    """(phase, bench, corner) of a run folder, with mismatch samples counted under their corner.

    A fault's own folder holds its patch and build, timed as bench "build", and its verdict; its
    bench runs lie further down (faults/FAULT/.../BENCH/CORNER) and count under the phase faults/FAULT.
    """
    parts = Path(folder).relative_to(root).parts
    if len(parts) == 2 and parts[0] == "faults":
        return f"faults/{parts[1]}", "build", "-"
    if len(parts) < 3:
        raise RunError(f"{folder} is not PHASE/BENCH/CORNER under {root}")
    if parts[0] == "faults":
        return f"faults/{parts[1]}", parts[-2], parts[-1].split("_sample_")[0]
    phase, bench, corner = "/".join(parts[:-2]), parts[-2], parts[-1]
    return phase, bench, corner.split("_sample_")[0]


def table(root):
    """{(phase, bench, corner): (runs, seconds)} over every run under root."""
    totals = {}
    for folder in run_folders(root):
        key = group(root, folder)
        runs, seconds = totals.get(key, (0, 0.0))
        # Time only the patch and the build in a fault's own folder, whose verdict comes after its runs
        prefixes = ("patch.log", "build.log") if key[1] == "build" else ("",)
        totals[key] = (runs + 1, seconds + run_seconds(folder, prefixes))
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the output folder of signoff run or signoff sim")
    parser.add_argument("--output")
    args = parser.parse_args()

    try:
        totals = table(args.folder)
    except RunError as error:
        print(f"run_times: {error}", file=sys.stderr, flush=True)
        return 1

    # Print one line a bench and corner, then the sum of each phase
    lines = ["| phase | bench | corner | runs | seconds |", "|---|---|---|---|---|"]
    phases = {}
    for (phase, bench, corner), (runs, seconds) in sorted(totals.items()):
        lines.append(f"| {phase} | {bench} | {corner} | {runs} | {seconds:.0f} |")
        phases[phase] = phases.get(phase, 0.0) + seconds
    for phase, seconds in sorted(phases.items()):
        lines.append(f"| {phase} | all | all | | {seconds:.0f} |")
    faults = [seconds for phase, seconds in phases.items() if phase.startswith("faults/")]
    if faults:
        lines.append(f"| faults | all | all | | {sum(faults):.0f} |")
    text = "\n".join(lines) + "\n"
    print(text, end="", flush=True)
    if args.output:
        write(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
