"""Kit rule script tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}

# A small tied nMOS island and a narrow Metal1 line far from every case, so
# each case has the layers that both rules need.
BASE = [
    ("Activ", (-200, -200, -198, -199)),
    ("Activ", (-197, -200, -196, -199)),
    ("pSD", (-197.2, -200.2, -195.8, -198.8)),
    ("Cont", (-196.58, -199.58, -196.42, -199.42)),
    ("Metal1", (-200, -190, -190, -189.84)),
]


def draw(path, shapes, base=True, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, tmp_path, top="case"):
    report = tmp_path / "report.txt"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), "--top", top, "--report", str(report)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    text = report.read_text() if report.exists() else ""
    return result, text


def tie(x, y):
    """Contacted substrate tie of 1 x 1 um with its lower left corner at (x, y)"""
    return [
        ("Activ", (x, y, x + 1, y + 1)),
        ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
        ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
    ]


def expect(tmp_path, shapes, rule, violations, base=True):
    result, report = run(draw(tmp_path / "case.gds", shapes, base), tmp_path)
    print(result.stdout)
    assert result.returncode == (0 if violations == 0 else 1), result.stderr
    assert f"{rule}: violations {violations}\n" in report
    assert f"{rule}: {'pass' if violations == 0 else 'fail'}\n" in report
    assert report.rstrip().endswith("result: pass" if violations == 0 else "result: fail")
    return report


# LU.b

def n_plus(distance):
    """N+ Activ of 1 x 1 um whose far edge lies distance um right of the tie"""
    return [("Activ", (distance, 0, 1 + distance, 1))]


def test_lu_b_tie_nearby(tmp_path):
    report = expect(tmp_path, tie(0, 0) + n_plus(10), "LU.b", 0)
    assert "LU.b: worst 10.000 um" in report


def test_lu_b_tie_far(tmp_path):
    report = expect(tmp_path, tie(0, 0) + n_plus(30), "LU.b", 1)
    assert "LU.b: worst 30.000 um" in report


@pytest.mark.parametrize("gap, violations", [(19.995, 0), (20.0, 0), (20.005, 1)])
def test_lu_b_at_the_limit(tmp_path, gap, violations):
    shapes = tie(0, 0) + n_plus(gap)
    report = expect(tmp_path, shapes, "LU.b", violations)
    assert f"LU.b: worst {gap:.3f} um" in report


@pytest.mark.parametrize("offset, violations", [(14.14, 0), (14.145, 1)])
def test_lu_b_diagonal(tmp_path, offset, violations):
    # corner to corner distances of 19.997 um and 20.004 um
    shapes = tie(0, 0) + [("Activ", (offset, offset, 1 + offset, 1 + offset))]
    expect(tmp_path, shapes, "LU.b", violations)


def test_lu_b_every_part_of_a_long_area(tmp_path):
    # the strip starts 5 um from the tie and ends 40 um from it
    expect(tmp_path, tie(0, 0) + [("Activ", (6, 0, 41, 1))], "LU.b", 1)


def test_lu_b_implicit_n_plus(tmp_path):
    # Activ with neither pSD nor nSD counts as N+
    expect(tmp_path, tie(0, 0) + [("Activ", (40, 0, 41, 1))], "LU.b", 1)


def test_lu_b_drawn_nsd(tmp_path):
    shapes = tie(0, 0) + [("Activ", (40, 0, 41, 1)), ("nSD", (39.8, -0.2, 41.2, 1.2))]
    expect(tmp_path, shapes, "LU.b", 1)


def test_lu_b_n_plus_in_nwell(tmp_path):
    shapes = tie(0, 0) + [("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))]
    expect(tmp_path, shapes, "LU.b", 0)


def test_lu_b_tie_without_contact(tmp_path):
    shapes = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2)), ("Activ", (5, 0, 6, 1))]
    shapes += [("Metal1", (-50, -50, -40, -49.84))]
    report = expect(tmp_path, shapes, "LU.b", 1, base=False)
    assert "no contacted substrate tie" in report


def test_lu_b_tie_in_nwell(tmp_path):
    shapes = tie(0, 0) + [("NWell", (-1, -1, 2, 2)), ("Activ", (5, 0, 6, 1))]
    shapes += [("Metal1", (-50, -50, -40, -49.84))]
    expect(tmp_path, shapes, "LU.b", 1, base=False)


def test_lu_b_no_tie_layer(tmp_path):
    # no pSD in the whole layout is a violation, not a skip
    shapes = [("Activ", (0, 0, 1, 1)), ("Cont", (0.42, 0.42, 0.58, 0.58)), ("Metal1", (0, 0, 1, 1))]
    report = expect(tmp_path, shapes, "LU.b", 1, base=False)
    assert "no contacted substrate tie" in report


# Metal1 beside a line wider than 0.3 um

def wide_and_narrow(layer, wide, space, run=2.0, narrow=0.16):
    return [
        (layer, (0, 0, wide, run)),
        (layer, (wide + space, 0, wide + space + narrow, run)),
    ]


@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.215, 1)])
def test_metal1_wide(tmp_path, space, violations):
    report = expect(tmp_path, wide_and_narrow("Metal1", 0.5, space), "M1.e", violations)
    assert f"M1.e: worst {space:.3f} um" in report


def test_metal1_two_wide_lines(tmp_path):
    shapes = [("Metal1", (0, 0, 20, 0.6)), ("Metal1", (0, 0.8, 20, 1.4))]
    report = expect(tmp_path, shapes, "M1.e", 1)
    assert "M1.e: violation 0.200 um over a run of 20.000 um at (10.000, 0.700)" in report
    assert "M1.e: worst 0.200 um at (10.000, 0.700)" in report


def test_metal1_lines_not_wider_than_limit(tmp_path):
    shapes = [("Metal1", (0, 0, 0.3, 2)), ("Metal1", (0.5, 0, 0.8, 2))]
    expect(tmp_path, shapes, "M1.e", 0)


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.005, 1)])
def test_metal1_parallel_run(tmp_path, run, violations):
    expect(tmp_path, wide_and_narrow("Metal1", 0.5, 0.2, run=run), "M1.e", violations)


def test_metal1_short_wide_stretch(tmp_path):
    # a 0.5 um wide stretch of 0.6 um on a narrow line, beside a long line
    shapes = [
        ("Metal1", (0, 0, 0.2, 5)),
        ("Metal1", (0, 2, 0.5, 2.6)),
        ("Metal1", (0.7, 0, 0.86, 5)),
    ]
    expect(tmp_path, shapes, "M1.e", 0)


def test_metal1_notch(tmp_path):
    # a narrow arm of the same polygon 0.2 um beside its wide trunk
    shapes = [("Metal1", (0, 0, 0.5, 3.2)), ("Metal1", (0, 3, 0.86, 3.2)), ("Metal1", (0.7, 1, 0.86, 3.2))]
    expect(tmp_path, shapes, "M1.e", 1)


# Metal3 beside a line wider than 0.39 um

@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.235, 1)])
def test_metal3_wide(tmp_path, space, violations):
    report = expect(tmp_path, wide_and_narrow("Metal3", 0.6, space, narrow=0.2), "M3.e", violations)
    assert f"M3.e: worst {space:.3f} um" in report


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.395, 1)])
def test_metal3_width_limit(tmp_path, width, violations):
    expect(tmp_path, wide_and_narrow("Metal3", width, 0.22, narrow=0.2), "M3.e", violations)


# 0.6 um beside a line wider than 10 um over a run above 10 um

@pytest.mark.parametrize("space, violations", [(0.6, 0), (0.595, 1)])
def test_metal2_very_wide(tmp_path, space, violations):
    shapes = wide_and_narrow("Metal2", 10.5, space, run=12, narrow=0.2)
    report = expect(tmp_path, shapes, "M2.f", violations)
    assert "M2.e: violations 0\n" in report
    assert f"M2.f: worst {space:.3f} um" in report


def test_metal2_very_wide_short_run(tmp_path):
    expect(tmp_path, wide_and_narrow("Metal2", 10.5, 0.3, run=10, narrow=0.2), "M2.f", 0)


def test_metal1_very_wide(tmp_path):
    expect(tmp_path, wide_and_narrow("Metal1", 10.5, 0.5, run=12), "M1.f", 1)


# TopMetal2

@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.995, 1)])
def test_topmetal2_wide(tmp_path, space, violations):
    shapes = wide_and_narrow("TopMetal2", 6, space, run=60, narrow=2)
    report = expect(tmp_path, shapes, "TM2.bR", violations)
    assert f"TM2.bR: worst {space:.3f} um" in report


def test_topmetal2_short_run(tmp_path):
    expect(tmp_path, wide_and_narrow("TopMetal2", 6, 4, run=50, narrow=2), "TM2.bR", 0)


def test_topmetal2_inside_inductor(tmp_path):
    shapes = wide_and_narrow("TopMetal2", 6, 4, run=60, narrow=2) + [("IND", (-5, -5, 20, 65))]
    expect(tmp_path, shapes, "TM2.bR", 0)


def test_topmetal2_not_drawn(tmp_path):
    report = expect(tmp_path, [], "TM2.bR", 0)
    assert "TM2.bR: worst none (TopMetal2 not drawn)" in report


# inputs that can't be checked

def expect_error(result, report, message):
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert report == ""


def test_missing_gds(tmp_path):
    expect_error(*run(tmp_path / "absent.gds", tmp_path), "no GDS file")


def test_garbage_gds(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_text("this is not a layout\n" * 20)
    expect_error(*run(gds, tmp_path), "not a GDS file")


def test_garbage_after_header(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
    expect_error(*run(gds, tmp_path), "cannot read")


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie(0, 0))
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    expect_error(*run(gds, tmp_path), "cannot read")


def test_missing_top_cell(tmp_path):
    gds = draw(tmp_path / "case.gds", tie(0, 0))
    expect_error(*run(gds, tmp_path, top="gf_buffer"), "no cell gf_buffer")


def test_no_activ(tmp_path):
    gds = draw(tmp_path / "case.gds", [("Metal1", (0, 0, 1, 1))], base=False)
    expect_error(*run(gds, tmp_path), "no Activ")


def test_no_metal(tmp_path):
    gds = draw(tmp_path / "case.gds", tie(0, 0) + [("Activ", (3, 0, 4, 1))], base=False)
    expect_error(*run(gds, tmp_path), "wide-line spacing has nothing to measure")


def test_stale_report_removed(tmp_path):
    report = tmp_path / "report.txt"
    report.write_text("result: pass\n")
    expect_error(*run(tmp_path / "absent.gds", tmp_path), "no GDS file")
