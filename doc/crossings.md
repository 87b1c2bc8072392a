# Block and loop figures at the crossings

The locked corners (tt, slow_cold and fast_hot) run in CI, and so do the rows that bind at ss_hot_res_bcs and ff_cold_res_wcs, through `signoff/crossings_ci.toml`. The corners below cross the ranges of the specification in the other directions: fast transistors at low supply, the rhigh resistors and MIM capacitors skewed against the transistors at both ends of the temperature range, and the two mixed process corners. Each block's shortest bench runs once at each of them, with `dc_gain`, `loop`, `loop_unloaded` and `ripple` on the whole follower. A cell that reads failed gives the reason that the run printed.

The figures of `dc_gain`, `loop`, `loop_unloaded`, `ripple` and `delay` come from the extracted layout, and those of `node`, `cm_loop` and `drive` from the schematic.

| corner | conditions | loop gain (dB) | GBW (kHz) | PM (deg) | GBW unloaded (kHz) | PM unloaded (deg) | ripple (mVpp) | full-scale ripple (mVpp) | tau_x (us) | t_d (ns) | dead zone (mV) | Gm (uS) | I_cm (uA) | I_up ratio | I_dn ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | ss, 1.08 V, 70 C, res/cap bcs | 32.43 | 69.12 | 82.33 | 108.3 | 77.28 | 0.2298 | 1.955 | 0.3171 | 87.39 | 0.1578 | 27.81 | 1.533 | 0.7555 | 0.6753 |
| ff_lowv_hot | ff, 1.08 V, 70 C, res/cap typ | 37.45 | 80.29 | 77.26 | 119.3 | 70.95 | 0.3195 | 1.372 | 0.4581 | 44.03 | 0.01182 | 33.08 | 2.008 | 0.684 | 0.6362 |
| ss_cold_res_bcs | ss, 1.08 V, 0 C, res/cap bcs | 34.07 | 67.52 | 81.47 | 105.6 | 75.95 | 0.2607 | 1.698 | 0.3848 | 85.91 | 0.07378 | 26.93 | 1.858 | 0.7743 | 0.6938 |
| ff_res_wcs | ff, 1.32 V, 70 C, res/cap wcs | 40.62 | 83.06 | 73.69 | 118.2 | 66.95 | 0.4125 | 1.292 | 0.5753 | 30.4 | -0.08709 | 35.85 | 2.82 | 0.7429 | 0.7047 |
| ff_cold_res_wcs | ff, 1.32 V, 0 C, res/cap wcs | 40.97 | 82.98 | 71.23 | 117.1 | 63.9 | 0.4877 | 1.201 | 0.6505 | 35.97 | -0.0892 | 35.38 | 3.644 | 0.7452 | 0.7095 |
| sf | sf, 1.2 V, 27 C, res/cap typ | 37.4 | 75.62 | 77.3 | 112.4 | 71.02 | 0.436 | 1.311 | 0.5055 | 60.17 | 0.008631 | 31.29 | 2.393 | 0.7354 | 0.7061 |
| fs | fs, 1.2 V, 27 C, res/cap typ | 37.47 | 78.35 | 76.59 | 116.3 | 70.06 | 0.2775 | 1.386 | 0.494 | 51.51 | -0.004017 | 32.43 | 2.445 | 0.7673 | 0.6873 |

signoff sim judged the rows at the crossings as follows.

| row | status | figure |
|---|---|---|
| dc_loop_gain | met | 32.43 dB (at least 30) at ss_hot_res_bcs; 7 values from 32.43 to 40.97 |
| gbw | met | 67.52 kHz (at least 20) at ss_cold_res_bcs; 7 values from 67.52 to 83.06 |
| phase_margin | met | 71.23 deg (at least 60) at ff_cold_res_wcs; 7 values from 71.23 to 82.33 |
| ripple | met | 0.4877 mV (at most 3) at ff_cold_res_wcs; 7 values from 0.2298 to 0.4877 |
| ripple_full_scale | met | 1.955 mV (at most 3) at ss_hot_res_bcs; 7 values from 1.201 to 1.955 |
| phase_margin_unloaded | met | 63.9 deg (at least 60) at ff_cold_res_wcs; 7 values from 63.9 to 77.28 |
| chain_delay | met | 87.39 ns (at most 100) at ss_hot_res_bcs; 7 values from 30.4 to 87.39 |

## Run

The run finished at 2026-12-24 20:17 UTC. `make crossings` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/crossings.toml dc_gain loop loop_unloaded ripple node delay cm_loop drive --corner ss_hot_res_bcs,ff_lowv_hot,ss_cold_res_bcs,ff_res_wcs,ff_cold_res_wcs,sf,fs -j 6 --out build/signoff/crossings
```
