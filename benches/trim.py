# trim post script
from postlib import gm, load, report, settled

# codes in the order of the deck (half high is +0.5) and the end of each window
CODES = [(0, 40e-6), (0.5, 47e-6), (1, 54e-6), (31, 74e-6), (32, 81e-6), (63, 101e-6), (-63, 126e-6)]
WINDOW = 5e-6

wave = load("trim.txt", ["time", "v(src)", "v(out)", "v(xdut.xbuf.xp)"])

# offset at each code, out against the source over whole limit cycles
offset = {}
for code, stop in CODES:
    out, cycles = settled(wave, "v(out)", stop - WINDOW, stop)
    source, _ = settled(wave, "v(src)", stop - WINDOW, stop)
    offset[code] = (out - source) * 1e3
    print(f"code {code:+g}: offset {offset[code]:+.4f} mV over {cycles[2]} cycles", flush=True)

# shift from code 0, signed so that the full span is positive
span = offset[63] - offset[-63]
if span == 0:
    raise gm.MeasureError("the offset does not move between codes -63 and +63")
sign = 1 if span > 0 else -1
print(f"a positive code moves out {'up' if sign > 0 else 'down'} against the source", flush=True)
shift = {code: sign * (value - offset[0]) for code, value in offset.items()}

# steps between neighbouring measured codes, per code
order = sorted(shift)
steps = []
for low, high in zip(order, order[1:]):
    steps.append((shift[high] - shift[low]) / (high - low))
    print(f"step {low:+g} to {high:+g}: {steps[-1]:.4f} mV a code", flush=True)

report("trim_range_pos_mv", shift[63])
report("trim_range_neg_mv", -shift[-63])
report("trim_lsb_mv", sign * span / 126)
report("trim_step_min_mv", min(steps))
report("trim_step_max_mv", max(steps))
report("trim_step_first_mv", shift[1])
report("trim_half_step_mv", shift[0.5])
report("trim_out_direction", sign, digits=1)
