"""LU.b and wide-line spacing on a drawn layout"""

import argparse
import math
import os
import sys
import traceback
from pathlib import Path

import klayout.db as db

# SG13G2 layer map
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# wide-line rules: name, layer, width above, run above, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The circle for the tie distance has its vertices on the radius, rounded
# inwards, so the drawn coverage never reaches beyond the true 20 um. A
# multiple of 4 keeps a vertex on each axis, where the distance is exact.
CIRCLE_VERTICES = 720

GDS_HEADER = b"\x00\x06\x00\x02"
LISTED_VIOLATIONS = 20


class CheckError(Exception):
    pass


class Result:
    def __init__(self, name, about):
        self.name = name
        self.about = about
        self.counts = ""
        self.violations = 0
        self.worst = "none"
        self.details = []
        self.passed = False

    def lines(self):
        listed = [f"{self.name}: violation {detail}" for detail in self.details[:LISTED_VIOLATIONS]]
        if len(self.details) > LISTED_VIOLATIONS:
            listed.append(f"{self.name}: and {len(self.details) - LISTED_VIOLATIONS} more violations")
        return [
            f"{self.name}: checked {self.about}",
            f"{self.name}: {self.counts}",
            f"{self.name}: violations {self.violations}",
            *listed,
            f"{self.name}: worst {self.worst}",
            f"{self.name}: {'pass' if self.passed else 'fail'}",
        ]


def say(text):
    print(f"kit_rules: {text}", flush=True)


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def load(gds, top_name):
    # check the file before KLayout guesses its format
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"no GDS file at {gds}")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise CheckError(f"{gds} is not a GDS file (no GDS header record)")

    # read the layout and find the cell
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None

    cell = layout.cell(top_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"no cell {top_name} in {gds} (top cells: {tops})")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions


def circle(radius):
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    if ties.is_empty():
        return area.dup()
    covered = ties.minkowski_sum(circle(radius)).merged()
    return area - covered


def check_lu_b(regions, dbu):
    result = Result(
        "LU.b",
        f"every part of an N+ area outside N-well within {LU_B_DISTANCE:.3f} um "
        "of a contacted substrate tie",
    )
    activ = regions["Activ"]
    if activ.is_empty():
        raise CheckError("the layout has no Activ (1/0), so LU.b has no N+ area to measure")

    # derive PWell and nSD over the whole extent
    extent = db.Region(activ.bbox().enlarged(1000, 1000))
    pwell = (extent - (regions["NWell"] + regions["PWell:block"])) + regions["PWell"]

    # Activ without pSD is N+ even where nSD is not drawn, as in the kit's
    # derived nSD (NOT (pSD OR nSD:block) OR nSD:drawing). Magic draws nSD
    # only on some devices, so the drawn nSD alone would miss most nMOS.
    nsd = (extent - (regions["pSD"] + regions["nSD:block"])) + regions["nSD"]
    n_plus = (activ & nsd & pwell).merged()
    ties = (activ & regions["pSD"] & pwell).merged()

    # keep the ties that a contact lands on
    contacted = ties.overlapping(regions["Cont"])
    result.counts = (
        f"{n_plus.count()} N+ areas outside N-well, {contacted.count()} contacted "
        f"substrate ties ({ties.count()} p+ Activ areas in PWell, "
        f"{regions['Cont'].count()} contacts)"
    )
    say(f"LU.b: {result.counts}")
    if n_plus.is_empty():
        result.worst = "none (no N+ area outside N-well)"
        result.passed = True
        return result

    # count the N+ areas with parts beyond the limit
    limit = round(LU_B_DISTANCE / dbu)
    beyond = uncovered(n_plus, contacted, limit)
    outside = n_plus.interacting(beyond)
    result.violations = outside.count()
    for area in outside.each():
        result.details.append(f"N+ area {area.bbox().to_dtype(dbu)} reaches beyond {LU_B_DISTANCE:.3f} um")
    if contacted.is_empty():
        result.worst = f"no contacted substrate tie, N+ at {where(n_plus.bbox(), dbu)}"
        return result

    # bisect the radius that covers every N+ area
    span = (n_plus + contacted).bbox()
    low, high = (0, limit) if beyond.is_empty() else (limit, span.width() + span.height())
    remainder = beyond if not beyond.is_empty() else n_plus - contacted
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(n_plus, contacted, middle)
        if rest.is_empty():
            high = middle
        else:
            low, remainder = middle, rest
    farthest = list(remainder.each())[0]
    result.worst = f"{high * dbu:.3f} um to the nearest tie at {where(farthest.bbox(), dbu)}"
    result.passed = result.violations == 0
    return result


def projected_run(edge, other):
    direction = other.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0
    start = ((edge.p1.x - other.p1.x) * direction.x + (edge.p1.y - other.p1.y) * direction.y) / length
    end = ((edge.p2.x - other.p1.x) * direction.x + (edge.p2.y - other.p1.y) * direction.y) / length
    return max(0.0, min(max(start, end), length) - max(min(start, end), 0.0))


def wide_pair_distance(pair, wide_halo, run):
    best = None
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in db.Edges([own]).inside_part(wide_halo).each():
            length = max(projected_run(part, other), projected_run(other, part))
            if length <= run:
                continue
            distance = db.EdgePair(part, other).distance()
            if best is None or distance < best[0]:
                best = (distance, length)
    return best


def check_wide(rule, regions, dbu):
    name, layer, width_um, run_um, space_um = rule
    result = Result(
        name,
        f"{layer} space of at least {space_um:.3f} um beside a line wider than "
        f"{width_um:.3f} um over a parallel run above {run_um:.3f} um",
    )
    metal = regions[layer]
    if metal.is_empty():
        result.counts = f"{layer} not drawn, no pair to measure"
        result.worst = f"none ({layer} not drawn)"
        result.passed = True
        return result

    # convert the rule to database units
    width = round(width_um / dbu)
    run = round(run_um / dbu)
    space = round(space_um / dbu)
    window = 2 * space

    # find the wide lines by opening the metal by half the width
    source = metal - regions["IND"] if layer == "TopMetal2" else metal
    wide = source.sized(-(width // 2)).sized(width // 2).merged()

    # Measure the metal against itself, not against its own wide part: a
    # shielded separation from the wide part misses two wide lines facing
    # each other, because each wide edge lies on a metal edge. The space
    # check also measures notches. Each pair then counts only over the part
    # of its edges on a wide line, so a short wide stretch is no run.
    candidates = metal.space_check(window, False, db.Metrics.Projection, None, run + 1, None)
    wide_halo = wide.sized(2)

    # keep the pairs that face a wide line over the run
    worst = None
    worst_box = None
    for pair in candidates.each():
        found = wide_pair_distance(pair, wide_halo, run)
        if found is None:
            continue
        distance, length = found
        if distance < space:
            result.violations += 1
            result.details.append(
                f"{distance * dbu:.3f} um over a run of {length * dbu:.3f} um at {where(pair.bbox(), dbu)}"
            )
        if worst is None or distance < worst:
            worst, worst_box = distance, pair.bbox()

    result.counts = (
        f"{metal.count()} {layer} polygons, {wide.count()} wide, "
        f"{candidates.count()} facing edge pairs within {window * dbu:.3f} um"
    )
    if worst is None:
        result.worst = f"none within {window * dbu:.3f} um of a wide line"
    else:
        result.worst = f"{worst * dbu:.3f} um at {where(worst_box, dbu)}"
    result.passed = result.violations == 0
    say(f"{name}: {result.counts}, {result.violations} violations")
    return result


def run_checks(gds, top_name):
    say(f"reading {gds}, top cell {top_name}")
    layout, cell = load(gds, top_name)
    dbu = layout.dbu

    # flatten every layer under the top cell
    regions = read_layers(layout, cell)
    drawn = [name for name, region in regions.items() if not region.is_empty()]
    say(f"layers drawn: {', '.join(drawn) or 'none'}")

    say("checking LU.b")
    lu_b = check_lu_b(regions, dbu)

    # refuse a layout without any metal of the wide-line rules
    metals = sorted({rule[1] for rule in WIDE_RULES}, key=list(LAYERS).index)
    if all(regions[layer].is_empty() for layer in metals):
        raise CheckError(
            f"the layout has none of {', '.join(metals)}, so the wide-line spacing has nothing to measure"
        )
    say("checking wide-line spacing")
    wide = [check_wide(rule, regions, dbu) for rule in WIDE_RULES]
    return lu_b, wide


def write_report(path, gds, top_name, lu_b, wide, passed):
    wide_passed = all(result.passed for result in wide)
    lines = [f"Kit rule report of {gds}, top cell {top_name}, written by layout/kit_rules.py", ""]
    for result in [lu_b] + wide:
        lines += result.lines() + [""]
    lines += [
        f"rule LU.b: {'pass' if lu_b.passed else 'fail'}",
        f"rule wide-line spacing: {'pass' if wide_passed else 'fail'}",
        f"result: {'pass' if passed else 'fail'}",
    ]
    text = "\n".join(lines) + "\n"

    # write the report whole or not at all
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        temporary = Path(f"{path}.tmp")
        temporary.write_text(text)
        os.replace(temporary, path)
    return text


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="cell to check")
    parser.add_argument("--report", help="text report to write")
    arguments = parser.parse_args()

    # remove a stale report so that a failed run leaves none behind
    if arguments.report and os.path.exists(arguments.report):
        os.remove(arguments.report)

    try:
        lu_b, wide = run_checks(arguments.gds, arguments.top)
        passed = lu_b.passed and all(result.passed for result in wide)
        text = write_report(arguments.report, arguments.gds, arguments.top, lu_b, wide, passed)
    except CheckError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("kit_rules: error: internal error, no report written", file=sys.stderr)
        return 2

    print(text, end="")
    say(f"{'pass' if passed else 'fail'}" + (f", report in {arguments.report}" if arguments.report else ""))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
