# Block and loop figures at the crossings

The locked corners (tt, slow_cold and fast_hot) run in CI. The corners below cross the ranges of the specification in the other directions: fast transistors at low supply, the rhigh resistors and MIM capacitors skewed against the transistors at both ends of the temperature range, and the two mixed process corners. Each block's shortest bench runs once at each of them, with `dc_gain`, `loop` and `ripple` on the whole follower. A cell that reads failed gives the reason that the run printed.

The figures of `dc_gain`, `loop` and `ripple` come from the extracted layout, and those of `node`, `delay`, `cm_loop` and `drive` from the schematic.

| corner | conditions | loop gain (dB) | GBW (kHz) | PM (deg) | ripple (mVpp) | full-scale ripple (mVpp) | tau_x (us) | t_d (ns) | dead zone (mV) | Gm (uS) | I_cm (uA) | I_up ratio | I_dn ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | ss, 1.08 V, 70 C, res/cap bcs | 29.83 | 59.28 | 81.9 | 0.3089 | 3.732 | 0.3824 | 81.49 | 0.1912 | 19.54 | 0.7667 | 0.7556 | 0.6753 |
| ff_lowv_hot | ff, 1.08 V, 70 C, res/cap typ | 34.27 | 69.78 | 75.93 | 0.4362 | 1.998 | 0.5674 | 51.03 | 0.04706 | 23.69 | 1.004 | 0.6841 | 0.6363 |
| ss_cold_res_bcs | ss, 1.08 V, 0 C, res/cap bcs | 31.49 | 58.72 | 80.67 | 0.3538 | 2.778 | 0.4641 | 77.82 | 0.08755 | 19.31 | 0.9288 | 0.7744 | 0.6939 |
| ff_res_wcs | ff, 1.32 V, 70 C, res/cap wcs | 37.34 | 73.14 | 71.43 | 0.5495 | 1.518 | 0.6939 | 37.08 | -0.06061 | 26.32 | 1.41 | 0.7429 | 0.7047 |
| ff_cold_res_wcs | ff, 1.32 V, 0 C, res/cap wcs | 38.51 | 73.6 | 68.49 | 0.6077 | 1.349 | 0.7621 | 38.5 | -0.1004 | 26.4 | 1.822 | 0.7453 | 0.7096 |
| sf | sf, 1.2 V, 27 C, res/cap typ | 34.44 | 65.66 | 75.92 | 0.4811 | 1.612 | 0.5979 | 54.91 | -0.01239 | 22.49 | 1.196 | 0.7355 | 0.7062 |
| fs | fs, 1.2 V, 27 C, res/cap typ | 35 | 68.46 | 75.04 | 0.3768 | 2.035 | 0.5994 | 52.33 | -0.0265 | 23.54 | 1.222 | 0.7674 | 0.6874 |

signoff sim judged the rows at the crossings as follows.

| row | status | figure |
|---|---|---|
| dc_loop_gain | missed | 29.83 dB (at least 30) at ss_hot_res_bcs; 7 values from 29.83 to 38.51, 1 outside |
| gbw | met on the schematic | 58.72 kHz (at least 20) at ss_cold_res_bcs; 7 values from 58.72 to 73.6 |
| phase_margin | met on the schematic | 68.49 deg (at least 60) at ff_cold_res_wcs; 7 values from 68.49 to 81.9 |
| ripple | met | 0.6077 mV (at most 3) at ff_cold_res_wcs; 7 values from 0.3089 to 0.6077 |
| ripple_full_scale | missed | 3.732 mV (at most 3) at ss_hot_res_bcs; 7 values from 1.349 to 3.732, 1 outside |
| chain_delay | met on the schematic | 81.49 ns (at most 100) at ss_hot_res_bcs; 7 values from 37.08 to 81.49 |
| dead_zone | met on the schematic | 0.1912 mV (at most 0.3) at ss_hot_res_bcs; 7 values from -0.1004 to 0.1912 |
| pull_up_full_scale | missed on the schematic | 0.6841 (at least 0.85) at ff_lowv_hot; 7 values from 0.6841 to 0.7744, 7 outside |
| pull_down_full_scale | missed on the schematic | 0.6363 (at least 0.85) at ff_lowv_hot; 7 values from 0.6363 to 0.7096, 7 outside |

## Run

The run finished at 2026-12-24 03:24 UTC. `make crossings` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/crossings.toml dc_gain loop ripple node delay cm_loop drive --corner ss_hot_res_bcs,ff_lowv_hot,ss_cold_res_bcs,ff_res_wcs,ff_cold_res_wcs,sf,fs -j 2 --out build/signoff/crossings
```
