# cal_logic command bench
import re
import shutil
import subprocess
import sys
from pathlib import Path

from postlib import gm, report, run_dir

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gf_cal.sv"
BENCHES = ROOT / "tests" / "gf_cal"
VERDICT = re.compile(r"^(PASS|FAIL) (reset|sequence) test(?:, (\d+) errors)?", re.MULTILINE)


def run_testbench(rtl, bench, work):
    """Compile one Icarus testbench with the RTL, run it, and return its printout and error count."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise gm.MeasureError(f"{tool} is not on PATH")

    # compile and run
    image = Path(work) / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCHES / f"{bench}.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise gm.MeasureError(f"vvp {bench} exited {result.returncode}: {result.stderr.strip()}")

    # read the verdict line
    verdicts = VERDICT.findall(result.stdout)
    if len(verdicts) != 1:
        raise gm.MeasureError(f"{bench}: expected one PASS or FAIL line, found {len(verdicts)}")
    verdict, _, errors = verdicts[0]
    if verdict == "FAIL" and not errors:
        raise gm.MeasureError(f"{bench}: FAIL without an error count")
    return result.stdout, int(errors) if verdict == "FAIL" else 0


def main():
    work = run_dir()
    for bench, figure in (("tb_reset", "reset_failures"), ("tb_sequence", "sequence_failures")):
        print(f"running {bench} on {RTL.relative_to(ROOT)}", flush=True)
        printout, errors = run_testbench(RTL, bench, work)
        print(printout, flush=True)
        report(figure, errors)


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
