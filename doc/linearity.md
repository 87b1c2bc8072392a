# Linearity of the averaged model

The tables give the THD of the averaged Verilog-A model in the follower, with the 10 kOhm source and the 20 pF load, in percent of the fundamental, from harmonics 2 to 9 over three whole periods after one period of settling. At each corner the `linearity` bench first fits the model from block runs on the drawn buffer, as the `model` bench does, and then sweeps the sine's peak at 100 Hz and its frequency at 250 mV peak. The specification's limit of 1 % applies at 250 mV peak and 100 Hz, which the `model` bench judges in CI.

The figures come from the extracted layout for the block runs, and the THD comes from the model fitted to them.

## THD against the peak (%)

| peak (mV), 100 Hz | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 | 0.010 | 0.003 | 0.046 |
| 100 | 0.018 | 0.011 | 0.082 |
| 150 | 0.037 | 0.027 | 0.103 |
| 200 | 0.064 | 0.055 | 0.127 |
| 250 | 0.102 | 0.098 | 0.160 |
| 300 | 0.146 | 0.155 | 0.198 |

## THD against the frequency (%)

| frequency (Hz), 250 mV peak | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 | 0.101 | 0.097 | 0.160 |
| 1 | 0.101 | 0.097 | 0.160 |
| 2 | 0.101 | 0.097 | 0.160 |
| 5 | 0.101 | 0.097 | 0.160 |
| 10 | 0.101 | 0.097 | 0.160 |
| 20 | 0.101 | 0.097 | 0.160 |
| 50 | 0.102 | 0.097 | 0.160 |
| 100 | 0.102 | 0.098 | 0.160 |
| 250 | 0.106 | 0.105 | 0.161 |

## Run

The run finished at 2026-12-24 19:00 UTC. `make linearity` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/linearity.toml linearity --corner tt,slow_cold,fast_hot -j 1 --out build/signoff/linearity
```
