# Input offset under mismatch

The input offset of the follower is taken by the `offset` bench with `inp` fed at VDD/2 through 10 kOhm. It is the output minus the source, averaged over whole limit cycles once the output has settled, and it is signed. Every sample draws the PDK's mismatch models at tt with its own fixed seed, so you get the same samples each time you run `make mismatch`.

The figures come from the extracted layout.

| figure | value |
|---|---|
| samples | 300 |
| mean (mV) | -0.440 |
| sigma (mV) | 2.856 |
| worst sample (mV) | +8.481 (sample 67, seed 67) |
| least, greatest (mV) | -7.425, +8.481 |

signoff sim judged the offset rows as follows.

| row | status | figure |
|---|---|---|
| offset_sigma | met | 2.856061 mV (at most 4) at tt, sigma of 300 samples |
| offset_sigma_stretch | missed | 2.856061 mV (at most 2) at tt, sigma of 300 samples |

## Run

The run finished at 2026-12-24 12:54 UTC. `make mismatch` makes a new run and writes this file again. The command was:

```
signoff sim signoff/follower.toml offset --corner tt --samples 300 -j 3 --out build/signoff/mismatch
```
