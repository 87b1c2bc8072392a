# Readers for signoff sim runs
import math
import re
from datetime import datetime, timezone
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUMMARY = re.compile(r"^(\w+) (.+?)( mismatch)?: (.*)$")
VALUE_LIST = re.compile(r"^\w+=[^,]+(, \w+=[^,]+)*$")
ROW = re.compile(r"^row (\w+), (.+?): (.*)$")
SOURCE = re.compile(r"^Not a sign-off\. (.*); runs in ")
COMMAND = "command: "
EXTRACTED = "extracted by Magic"
REASON_LENGTH = 160


class RunError(Exception):
    """A run folder or log that cannot be read as asked."""


def figures(path):
    """{name: value} of the 'name = number' lines of a bench log, refusing any such line that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match[1].lower(), match[2]
        if not NUMBER.fullmatch(text):
            raise RunError(f"{path}:{number}: cannot parse {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is {text}")
        if name in found:
            raise RunError(f"{path}:{number}: {name} is printed twice")
        found[name] = value
    return found


def bench_log(folder):
    """The log that a bench's own script wrote: command.log for a command bench, post.log for a deck."""
    folder = Path(folder)
    for name in ("command.log", "post.log"):
        if (folder / f"{name}.cmd").is_file():
            return folder / name
    raise RunError(f"{folder} holds no command or post script log")


class SimLog:
    """The printed output of one signoff sim run, with the command line written ahead of it."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RunError(f"{self.path} is missing")
        lines = self.path.read_text().splitlines()
        if not lines or not lines[0].startswith(COMMAND):
            raise RunError(f"{self.path} does not begin with the command that was run")
        self.command = lines[0][len(COMMAND):].strip()
        self.date = datetime.fromtimestamp(self.path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

        # Sort the lines into run summaries, rows and the netlist note
        self.summaries, self.rows, sources = {}, [], []
        for line in lines[1:]:
            if match := SOURCE.match(line):
                sources.append(match[1])
            elif match := ROW.match(line):
                self.rows.append((match[1], match[2], match[3]))
            elif match := SUMMARY.match(line):
                self.summaries[(match[1], match[2])] = match[4]
        if len(sources) != 1:
            raise RunError(f"{self.path}: signoff sim never said which netlists it simulated, so the run did not finish")
        self.source = sources[0]

    @property
    def netlist(self):
        """The netlists that the run's closing line names, in words for a document."""
        if self.source.startswith("Schematic of "):
            return "the schematic"
        if self.source == "Extracted netlists":
            return "the extracted layout"
        if self.source == "Configured netlists":
            return "the netlists that the configuration names for the drawn blocks"
        raise RunError(f"{self.path}: cannot tell the netlists from {self.source!r}")

    def run_section(self, target):
        """The closing section of a run table: when the run finished and the command that made it."""
        return ["## Run", "",
                f"The run finished at {self.date}. `make {target}` makes a new run and writes this file again. "
                "The command was:", "", "```", self.command, "```", ""]

    def fault(self, bench, point):
        """The fault that signoff sim printed for a run, or '' where it printed figures."""
        text = self.summaries.get((bench, point))
        if text is None:
            return "signoff sim printed nothing for this run"
        if VALUE_LIST.match(text):
            return ""
        text = re.sub(r"^the (command|post) of bench \w+ exited with \d+: ", "", text)
        return re.sub(r"; see \S+$", "", text)


def bench_figures(folder, log, bench, point):
    """({name: value}, reason): the figures of one run, or an empty dict and why there are none."""
    run = Path(folder) / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)
    if not run.is_dir():
        return {}, "not run"

    # Take a fault that signoff sim printed first, because figures printed before it cannot be trusted
    if fault := log.fault(bench, point):
        return {}, fault[:REASON_LENGTH]
    try:
        return figures(bench_log(run)), ""
    except RunError as error:
        return {}, str(error)[:REASON_LENGTH]


def bench_netlist(folder, bench):
    """'the extracted layout' or 'the schematic': what every run of a bench simulated, read from its cells."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise RunError(f"{folder}: no run of {bench} has its cells.spice")
    kinds = {"the extracted layout" if EXTRACTED in run.read_text() else "the schematic" for run in runs}
    if len(kinds) != 1:
        raise RunError(f"{folder}: the runs of {bench} simulated different netlists")
    return kinds.pop()


def netlist_sentence(folder, benches):
    """One sentence that says which netlist each bench simulated."""
    groups = {}
    for bench in benches:
        groups.setdefault(bench_netlist(folder, bench), []).append(f"`{bench}`")
    if len(groups) == 1:
        return f"The figures come from {next(iter(groups))}."
    parts = []
    for netlist, names in groups.items():
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        parts.append(f"those of {listed} from {netlist}" if parts else f"The figures of {listed} come from {netlist}")
    return ", and ".join(parts) + "."


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", flush=True)
