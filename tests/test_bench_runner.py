"""Command-bench runner tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "runner"
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402
from glowmeasure import MeasureError  # noqa: E402


def test_schematic_copy_left_out_of_a_drawn_block(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted.spice"))
    text = ngspice_run.include_fixture(CASES / "fixture.inc")
    assert ngspice_run.subcircuits(text) == {"inner_block"}
    assert ".include" not in text
    assert "xdut inp inn out vdd vss top_block" in text


def test_includes_kept_without_a_drawn_block(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "levels.spice"))
    monkeypatch.setattr(ngspice_run, "netlist_cells", lambda: set())
    text = ngspice_run.include_fixture(CASES / "fixture.inc")
    assert f".include {CASES / 'levels.spice'}" in text


def test_leave_out_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted.spice"))
    text = ngspice_run.include_fixture(CASES / "fixture.inc", ("cload ",))
    assert "cload" not in text
    with pytest.raises(MeasureError, match="expected one line each"):
        ngspice_run.include_fixture(CASES / "fixture.inc", ("cmissing ",))


def test_missing_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        ngspice_run.include_fixture(CASES / "fixture.inc")


def test_subcircuit_without_ends():
    text = (CASES / "unended.spice").read_text()
    with pytest.raises(MeasureError, match="no .ends"):
        ngspice_run.without_subcircuits(text, {"top_block"})


def test_root_written_into_the_logic_wrapper(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "levels.spice"))
    monkeypatch.setattr(ngspice_run, "netlist_cells", lambda: set())
    text = ngspice_run.include_fixture(CASES / "cosim_fixture.inc")
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/logic/logic.vvp"]' in text
    assert ".include" not in text
