# Command-bench deck runner
import os
import subprocess
from pathlib import Path

from postlib import gm, run_dir

ROOT = Path(__file__).resolve().parents[1]
FAILURES = ("fatal", "timestep too small", "simulation interrupted")

# A 10 ns step ceiling avoids "timestep too small" at fast_hot, seen with the default 25 ns.
MAX_STEP = 10e-9


def fixture(loaded=True):
    """The follower fixture with its includes made absolute, for decks written outside the project.

    With loaded False the 20 pF load is left off, as while the converter holds its sample.
    """
    lines, dropped = [], 0
    for line in (ROOT / "benches" / "follower.inc").read_text().splitlines():
        if line.lower().startswith(".include "):
            line = f".include {ROOT / line.split(None, 1)[1]}"
        if not loaded and line.lower().startswith("cload "):
            dropped += 1
            continue
        lines.append(line)
    if not loaded and dropped != 1:
        raise gm.MeasureError("the fixture has no single 'cload' line to leave off")
    return "\n".join(lines)


def header():
    # Take models, corner and options from the sign-off run
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise gm.MeasureError(f"{name} does not name a file")
        lines.append(f".include {path}")
    return "\n".join(lines)


def simulate(name, body, vectors, tstop, tstep, loaded=True):
    """Write NAME.sp in the run folder, run ngspice on one thread and read NAME.txt back."""
    folder = run_dir()
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* {name}", header(), fixture(loaded), body,
        ".control", "set num_threads=1", "save " + " ".join(vectors),
        f"tran {tstep:.4g} {tstop:.6g} 0 {min(tstep, MAX_STEP):.4g} uic",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data.name} " + " ".join(vectors),
        ".endc", ".end", ""]))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    env = dict(os.environ, PDK="ihp-sg13g2")
    if not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text().lower()
    failed = [word for word in FAILURES if word in text]
    if result.returncode != 0 or failed:
        raise gm.MeasureError(f"ngspice failed on {deck} ({', '.join(failed) or f'exit {result.returncode}'}), see {name}.log")
    return gm.read_wrdata(data, names=["time", *vectors])
