# chain_delay, attempt 5: faster chain tail and readers

Change, patched into a copy of the extracted netlist of attempt 3:
- the last two inverters of chain P as two and four gf_inv in parallel, since `pb` takes 5.9 ns after `s2` and `p` 2.2 ns after `pb` on the falling edge at slow_cold, with about 37 fF of wiring on each;
- the pMOS of the inverters that read the slow nodes at 1.2 um and 1.8 um instead of 0.6 um, so that they trip earlier on the falling slow edge;
- the starved stages' pull-up at 2 um instead of 1 um.

Run: the step deck of the `delay` bench at slow_cold on the patched netlists, timed as in attempt 3 (103.59 ns on the unpatched netlist of attempt 3, where the bench reads 104.2 ns).

| patched in | t_d, falling edge, slow_cold (ns) |
|---|---|
| nothing | 103.59 |
| readers at 1.2 um | 102.78 |
| chain tail at two and four | 102.30 |
| chain tail and readers at 1.2 um | 101.49 |
| chain tail, readers at 1.2 um and pull-up at 2 um | 101.39 |
| chain tail and readers at 1.8 um | 101.18 |

Not kept. Every combination falls short, by about 1.8 ns on the bench's measure. A larger chain tail slows `s2`, which the tiny gf_inv2 drives, so it gains 1.3 ns only, and it changes the CM loop's delay as well. A reader that trips higher also shortens the slow node's swing, and with it the LSB, which the range at tt and 1.08 V (13.54 mV against 12 mV) leaves little room for.
