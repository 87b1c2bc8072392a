"""Icarus tests of the calibration logic"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gf_cal.sv"

sys.path.insert(0, str(ROOT / "benches"))
import cal_logic  # noqa: E402


def test_reset(tmp_path):
    print("running the reset test on rtl/gf_cal.sv")
    printout, errors = cal_logic.run_testbench(RTL, "tb_reset", tmp_path)
    print(printout)
    assert errors == 0 and "PASS reset test" in printout


def test_sequence(tmp_path):
    print("running the sequence test on rtl/gf_cal.sv")
    printout, errors = cal_logic.run_testbench(RTL, "tb_sequence", tmp_path)
    print(printout)
    assert errors == 0 and "PASS sequence test" in printout

