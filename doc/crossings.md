# Block and loop figures at the crossings

The locked corners (tt, slow_cold and fast_hot) run in CI, and so do the rows that bind at ss_hot_res_bcs and ff_cold_res_wcs, through `signoff/crossings_ci.toml`. The corners below cross the ranges of the specification in the other directions: fast transistors at low supply, the rhigh resistors and MIM capacitors skewed against the transistors at both ends of the temperature range, and the two mixed process corners. Each block's shortest bench runs once at each of them, with `dc_gain`, `loop`, `loop_unloaded` and `ripple` on the whole follower. A cell that reads failed gives the reason that the run printed.

The figures of `dc_gain`, `loop`, `loop_unloaded` and `ripple` come from the extracted layout, and those of `node`, `delay`, `cm_loop` and `drive` from the schematic.

| corner | conditions | loop gain (dB) | GBW (kHz) | PM (deg) | GBW unloaded (kHz) | PM unloaded (deg) | ripple (mVpp) | full-scale ripple (mVpp) | tau_x (us) | t_d (ns) | dead zone (mV) | Gm (uS) | I_cm (uA) | I_up ratio | I_dn ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | ss, 1.08 V, 70 C, res/cap bcs | 31.98 | 64.01 | 83.15 | 100.5 | 78.38 | 0.3024 | 2.024 | 0.3063 | 74.41 | 0.0671 | 25.01 | 1.533 | 0.7555 | 0.6753 |
| ff_lowv_hot | ff, 1.08 V, 70 C, res/cap typ | 36.01 | 75.3 | 78.22 | 112.3 | 72.32 | 0.5707 | 1.455 | 0.4571 | 45.19 | -0.04445 | 30.35 | 2.008 | 0.684 | 0.6362 |
| ss_cold_res_bcs | ss, 1.08 V, 0 C, res/cap bcs | 33.55 | 63.5 | 82.08 | 99.42 | 77.04 | 0.3126 | 1.748 | 0.3767 | 71.45 | 0.02559 | 24.68 | 1.858 | 0.7743 | 0.6938 |
| ff_res_wcs | ff, 1.32 V, 70 C, res/cap wcs | 39.03 | 79.16 | 74.33 | 113.2 | 67.86 | 0.6961 | 1.377 | 0.5768 | 32.56 | -0.1251 | 33.6 | 2.82 | 0.7429 | 0.7047 |
| ff_cold_res_wcs | ff, 1.32 V, 0 C, res/cap wcs | 40.4 | 79.9 | 71.76 | 113.2 | 64.59 | 0.7793 | 1.276 | 0.649 | 34.41 | -0.09939 | 33.52 | 3.644 | 0.7452 | 0.7095 |
| sf | sf, 1.2 V, 27 C, res/cap typ | 36.65 | 71.23 | 78.07 | 106.3 | 72.09 | 0.6155 | 1.366 | 0.4923 | 49.71 | -0.03934 | 28.83 | 2.393 | 0.7354 | 0.7061 |
| fs | fs, 1.2 V, 27 C, res/cap typ | 37.61 | 73.89 | 77.41 | 110.1 | 71.21 | 0.4127 | 1.431 | 0.4902 | 47.11 | -0.04816 | 29.95 | 2.445 | 0.7673 | 0.6873 |

signoff sim judged the rows at the crossings as follows.

| row | status | figure |
|---|---|---|
| dc_loop_gain | met | 31.98 dB (at least 30) at ss_hot_res_bcs; 7 values from 31.98 to 40.4 |
| gbw | met | 63.5 kHz (at least 20) at ss_cold_res_bcs; 7 values from 63.5 to 79.9 |
| phase_margin | met | 71.76 deg (at least 60) at ff_cold_res_wcs; 7 values from 71.76 to 83.15 |
| ripple | met | 0.7793 mV (at most 3) at ff_cold_res_wcs; 7 values from 0.3024 to 0.7793 |
| ripple_full_scale | met | 2.024 mV (at most 3) at ss_hot_res_bcs; 7 values from 1.276 to 2.024 |
| phase_margin_unloaded | met | 64.59 deg (at least 60) at ff_cold_res_wcs; 7 values from 64.59 to 78.38 |
| chain_delay | met on the schematic | 74.41 ns (at most 100) at ss_hot_res_bcs; 7 values from 32.56 to 74.41 |

## Run

The run finished at 2026-12-24 12:19 UTC. `make crossings` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/crossings.toml dc_gain loop loop_unloaded ripple node delay cm_loop drive --corner ss_hot_res_bcs,ff_lowv_hot,ss_cold_res_bcs,ff_res_wcs,ff_cold_res_wcs,sf,fs -j 3 --out build/signoff/crossings
```
