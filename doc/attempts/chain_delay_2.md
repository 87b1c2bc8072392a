# chain_delay, attempt 2: smaller gf_inv2

Change: attempt 1, and gf_inv2 at 0.15/0.3 um for both devices instead of 0.3/0.6 um, in `cells/gf_inv2.sch` and in the layout script. The W/L stays at 0.5, so the drive into `s2`, the crowbar current of the second stage and its trip point stay as they were, while its gate area falls to a quarter (0.09 um2 for the pair of devices). The narrow, short devices widen their contact pads, so the layout script keeps their gate contact 0.35 um from the diffusion (M1.b). The extracted `s1` of chain P carries 6.72 fF of wire and `s2` 3.28 fF. The input pair is unchanged.

Run: `signoff sim signoff/follower.toml delay --corner slow_cold,tt,fast_hot` on the extracted buffer at commit 0bebcb7.

Figure: t_d 93.35 ns at slow_cold (54.95 ns at tt, 28.33 ns at fast_hot), against 100 ns. Before the M1.b fix (commit 880ff10) the same bench gave 93.44, 54.91 and 28.30 ns.

Meets the row at all three corners and is kept.
