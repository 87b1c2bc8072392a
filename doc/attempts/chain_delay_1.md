# chain_delay, attempt 1: logic row at the common track pitch

Change: the logic row of `layout/gf_buffer.tcl` is drawn at the 0.8 um track pitch of the other rows instead of 1.1 um. Every finger column of the input pair and the gf_inv2 column join their nMOS and pMOS across the full track gap, so the gap height sets most of the wire on `s1` and `s2`. The gap falls from 11.3 um to 8.6 um. The extracted `s1` of chain P falls from 7.52 fF to 6.89 fF and its `s2` from 3.77 fF to 3.26 fF. The closer tracks raise the coupling from `s1p` to `s1n` from 0.80 fF to 0.94 fF, so the gain is smaller than the shorter drops alone would give.

Run: `signoff sim signoff/follower.toml delay --corner slow_cold` (and `--corner tt`, `--corner fast_hot`) on the extracted buffer at commit e666e41.

Figure: t_d 108.2 ns at slow_cold (66.7 ns at tt, 37.3 ns at fast_hot), against 100 ns. On main the same bench gave 115.1 ns at slow_cold and 70.8 ns at tt.

Falls short because the drops are shortened by about a quarter only, and the rest of the load on `s1` is unchanged: the gate of gf_inv2 (0.3/0.6 for both devices, 0.36 um2 of gate, with its Miller capacitance) and the drains of the pair. The gap cannot shrink further without giving up the vss shields beside `xp` and `xn`.
