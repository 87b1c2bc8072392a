# linearity command bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import OSDI_FILE, block_fit, model_thd, report_blocks, supply  # noqa: E402
from ngspice_run import write_spiceinit  # noqa: E402
from postlib import gm, report  # noqa: E402

# THD against the peak at 100 Hz, then against the frequency at 250 mV
PEAKS_MV = [50, 100, 150, 200, 250, 300]
FREQS_HZ = [0.5, 1, 2, 5, 10, 20, 50, 100, 250]
PEAK_FOR_FREQS = 0.25
FREQ_FOR_PEAKS = 100.0


def label(value):
    return f"{value:g}".replace(".", "p")


def main():
    vdd = supply()
    write_spiceinit([OSDI_FILE])
    p, cm = block_fit(vdd)
    report_blocks(p, cm)

    # Sweep the peak at 100 Hz
    for peak in PEAKS_MV:
        thd, _, _ = model_thd(vdd, p, peak=peak * 1e-3, freq=FREQ_FOR_PEAKS, name=f"thd_peak_{peak}mv")
        report(f"thd_pct_peak_{peak}mv", thd)

    # Sweep the frequency at 250 mV peak
    for freq in FREQS_HZ:
        thd, _, _ = model_thd(vdd, p, peak=PEAK_FOR_FREQS, freq=freq, name=f"thd_freq_{label(freq)}hz")
        report(f"thd_pct_freq_{label(freq)}hz", thd)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gm.MeasureError as error:
        print(f"linearity: {error}", flush=True)
        sys.exit(1)
