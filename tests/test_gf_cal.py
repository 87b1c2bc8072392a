"""Icarus tests of the calibration logic"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gf_cal.sv"
BENCHES = ROOT / "tests" / "gf_cal"
FAULT = ROOT / "tests" / "faults" / "gf_cal_code_sync_reset.patch"


def simulate(rtl, bench, work):
    """Compile one testbench with the RTL and return its printout."""
    # A missing simulator fails the test instead of skipping it
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    image = work / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCHES / f"{bench}.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


def passed(printout, name):
    return f"PASS {name}" in printout and "FAIL" not in printout


def test_reset(tmp_path):
    print("running the reset test on rtl/gf_cal.sv")
    assert passed(simulate(RTL, "tb_reset", tmp_path), "reset test")


def test_sequence(tmp_path):
    print("running the sequence test on rtl/gf_cal.sv")
    assert passed(simulate(RTL, "tb_sequence", tmp_path), "sequence test")


def test_planted_fault_is_caught(tmp_path):
    print(f"applying {FAULT.name} to a copy of the RTL")
    (tmp_path / "rtl").mkdir()
    faulty = tmp_path / "rtl" / "gf_cal.sv"
    shutil.copy(RTL, faulty)
    subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    assert faulty.read_text() != RTL.read_text()

    print("running the reset test on the faulty copy")
    printout = simulate(faulty, "tb_reset", tmp_path)
    assert "FAIL reset test" in printout, "the reset test missed the planted fault"
