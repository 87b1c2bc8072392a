# chain_delay, attempt 3: slow nodes read by one inverter alone, decoder lines apart, no fixed plates

The trim delay of the calibration put the row out again: 116.3 ns at slow_cold on the extracted buffer of commit c522e59, against 93.35 ns before the trim. The step deck of the `delay` bench at slow_cold, rerun with the trim line's nodes saved, showed where the 23 ns after `p` went on the falling edge: 10.5 ns on the slow node `b`, then 4.3 ns until the output selector's node `y` followed it, because the selector's transmission gate took `b` itself, and 6.4 ns more until `pd`, whose inverters saw that slow edge of `y`. `pd` and `pbd` also ran side by side at 0.8 um on metal4 down to the decoder, with 15.2 fF between them.

Change, in `spice/gf_trim_delay.spice` and `layout/gf_buffer.tcl`:
- each slow node drives one inverter alone, and a second inverter gives the output selector a sharp copy of `b` in place of `b` itself;
- the two LSB plates fixed on each slow node are removed, since the extracted wiring of each slow node (about 30 fF) already dilutes the first charge that the stack's channel takes;
- `pbd` and `pd` (`nbd` and `nd`) stand 8.4 and 10.0 um from the axis instead of 6.8 and 7.6 um, so 2.4 um from `p` (`n`) and 1.6 um from each other.

The shares come from the same deck on copies of the extracted netlist of c522e59 with one change at a time patched in. Their times are the crossings of VDD/2 after `xp` crosses the trip point, which read 0.6 ns under the bench's figure on the unpatched netlist.

| patched in | t_d, falling edge, slow_cold (ns) |
|---|---|
| nothing | 115.78 |
| selector fed from the sharp copy of `b` | 107.97 |
| and the decoder lines 90 % less coupled | 107.26 |
| and two gf_inv in parallel at each output (not kept: the rows have no room for the two columns) | 107.08 |
| and no fixed plates | 103.98 |

Run: `signoff sim signoff/follower.toml delay --corner slow_cold` on the extracted buffer of this change (DRC and LVS pass, area unchanged at 32,162 um2).

Figure: t_d 104.2 ns at slow_cold (97.71 ns on the rising edge), against 100 ns.

Kept, because it takes 12.1 ns off the row and the trim rows still meet (design notes, Chain delay with the trim delay), but it falls short: the slow node still takes about 6 ns at code 0 and the gates of the line about 5 ns.
