# Command-bench deck runner
import os
import re
import subprocess
from pathlib import Path

from postlib import gm, run_dir

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURES = ("fatal", "timestep too small", "simulation interrupted")

# A 2 ns step ceiling avoids "timestep too small" at node inp on the extracted
# netlist, which 10 ns did not (see the design notes).
MAX_STEP = 2e-9


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def netlist_cells():
    """Names of the subcircuits that the sign-off netlist brings (leaf cells, and drawn blocks as extracted)."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise gm.MeasureError("SIGNOFF_NETLIST does not name a file")
    return subcircuits(Path(path).read_text())


def without_subcircuits(text, names):
    """SPICE text less the .subckt blocks whose names are in names."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    if skipping:
        raise gm.MeasureError("a .subckt has no .ends")
    return "\n".join(kept)


def include_fixture(path, leave_out=()):
    """A fixture file with its includes made absolute, less the lines that start with a prefix of leave_out.

    An included file that defines a subcircuit which the sign-off netlist also brings is written in
    place without it, so a drawn block runs as extracted and never beside its schematic copy. An
    included file that names $ROOT (the d_cosim wrapper of the logic) is written in place with the
    project's root, as sign-off does for plain decks.
    """
    taken = netlist_cells()
    lines, dropped = [], 0
    for line in Path(path).read_text().splitlines():
        if leave_out and line.lower().startswith(leave_out):
            dropped += 1
            continue
        if line.lower().startswith(".include "):
            target = ROOT / line.split(None, 1)[1]
            text = target.read_text()
            shadowed = subcircuits(text) & taken
            if shadowed:
                print(f"{target.relative_to(ROOT)}: {', '.join(sorted(shadowed))} taken from the sign-off netlist",
                      flush=True)
                lines.append(without_subcircuits(text, shadowed))
                continue
            if "$ROOT" in text:
                lines.append(text.replace("$ROOT", str(ROOT)))
                continue
            line = f".include {target}"
        lines.append(line)
    if dropped != len(leave_out):
        raise gm.MeasureError(f"{path}: expected one line each for {leave_out}, found {dropped}")
    return "\n".join(lines)


def fixture(loaded=True):
    """The follower fixture from a warm start, with gf_cal idle; with loaded False the 20 pF load is left off,
    as while the converter holds its sample."""
    return "\n".join([include_fixture(ROOT / "benches" / "follower.inc", () if loaded else ("cload ",)),
                      include_fixture(ROOT / "benches" / "logic_idle.inc"),
                      include_fixture(ROOT / "benches" / "at_rest.inc"),
                      include_fixture(ROOT / "benches" / "warm_start.inc")])


def header():
    # Take models, corner and options from the sign-off run
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise gm.MeasureError(f"{name} does not name a file")
        lines.append(f".include {path}")
    return "\n".join(lines)


def write_spiceinit(osdi=()):
    """Write the run folder's .spiceinit from the PDK's own, with more OSDI files to load."""
    # Use the PDK's own spiceinit, because the caller's PDK setting may name another kit
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    lines = [source.read_text()]
    for path in osdi:
        if not Path(path).is_file():
            raise gm.MeasureError(f"{path} is missing, run make model")
        lines.append(f"osdi '{Path(path).resolve()}'")
    (run_dir() / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(name, text):
    """Write NAME.sp in the run folder, run ngspice on one thread and return its log."""
    folder = run_dir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    if not (folder / ".spiceinit").exists():
        write_spiceinit()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                                stdout=stream, stderr=subprocess.STDOUT)

    # Fail on an error line, a failure word or a non-zero exit
    text = log.read_text()
    problems = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    problems += [word for word in FAILURES if word in text.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise gm.MeasureError(f"ngspice failed on {deck} ({detail}), see {log.name}")
    return text


def deck_text(name, fixture_text, body, commands):
    """A deck of the sign-off header, a fixture and a body, with the given .control commands."""
    return "\n".join([
        f"* {name}", header(), fixture_text, body,
        ".control", "set num_threads=1", *commands, ".endc", ".end", ""])


def run_deck(name, body, commands, fixture_text):
    """Run a deck of the sign-off header, a fixture and a body with the given .control commands; return the log."""
    print(f"{name}: running ngspice ({'; '.join(commands)})", flush=True)
    return run_ngspice(name, deck_text(name, fixture_text, body, commands))


def simulate(name, body, vectors, tstop, tstep, loaded=True, fixture_text=None, max_step=MAX_STEP):
    """Run a transient of NAME.sp in the run folder and read NAME.txt back.

    The deck holds the follower fixture unless fixture_text gives another one.
    """
    data = run_dir() / f"{name}.txt"
    data.unlink(missing_ok=True)

    # Print the stop time to nine digits, because at six it can fall short of tstop by more than the end check allows
    print(f"{name}: running ngspice to {tstop * 1e6:.1f} us", flush=True)
    run_ngspice(name, deck_text(name, fixture(loaded) if fixture_text is None else fixture_text, body, [
        "save " + " ".join(vectors),
        f"tran {tstep:.4g} {tstop:.9g} 0 {min(tstep, max_step):.4g} uic",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data.name} " + " ".join(vectors)]))
    wave = gm.read_wrdata(data, names=["time", *vectors])
    if wave["time"][-1] < tstop * (1 - 1e-6):
        raise gm.MeasureError(f"{name}: the run stopped at {wave['time'][-1]:.6g} s of {tstop:.6g} s")
    return wave
