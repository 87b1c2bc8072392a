# Start-up after a supply ramp of any length
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ngspice_run import ROOT, include_fixture, simulate  # noqa: E402
from postlib import gm, report, settled  # noqa: E402

BAND = 5e-3
FINAL_WINDOW = 20e-6
STEP = 5e-9
VECTORS = ["v(out)", "v(xdut.xbuf.xp)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-us", type=float, required=True, help="supply ramp from 0 V to VDD")
    parser.add_argument("--after-us", type=float, default=250, help="run time after the end of the ramp")
    args = parser.parse_args()
    ramp, stop = args.ramp_us * 1e-6, (args.ramp_us + args.after_us) * 1e-6
    if args.after_us * 1e-6 <= 2 * FINAL_WINDOW:
        raise gm.MeasureError(f"{args.after_us} us after the ramp leaves no room before the final-value window")

    # Replace the fixture's 10 us supply ramp, with the input following VDD/2 as in the follow bench
    fixture = "\n".join([include_fixture(ROOT / "benches" / "follower.inc", ("vdd ",)),
                         include_fixture(ROOT / "benches" / "logic_idle.inc"),
                         include_fixture(ROOT / "benches" / "at_rest.inc", ("vrst ",))])
    body = "\n".join([
        "* supply and input ramps",
        f"vdd vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})",
        f"vsrc src 0 pwl(0 0 {ramp:.6g} {{vdd/2}})",
        f"vrst rst_n 0 pwl(0 0 {ramp:.6g} 0 {ramp + 0.1e-6:.6g} {{vdd}})",
    ])
    name = f"startup_{args.ramp_us:g}us"
    wave = simulate(name, body, VECTORS, stop, STEP, fixture_text=fixture)
    t = wave["time"]

    # Final value over the last 20 us, then the 5 mV band from the end of the ramp
    final, cycles = settled(wave, "v(out)", stop - FINAL_WINDOW, stop)
    print(f"final {final:.6f} V over {cycles[2]} cycles", flush=True)
    settle = gm.settling_time(t, wave["v(out)"], final, BAND, ramp)

    # Refuse a settle time that reaches into the final-value window, which then still moves
    if ramp + settle > stop - 2 * FINAL_WINDOW:
        raise gm.MeasureError(f"out settles {settle * 1e6:.1f} us after the ramp, too close to the final-value window; "
                              "run longer with --after-us")
    report("settle_us", settle * 1e6)
    report("final_v", final, digits=5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"startup_ramp: {error}", flush=True)
        sys.exit(1)
