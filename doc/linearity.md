# Linearity of the averaged model

The tables give the THD of the averaged Verilog-A model in the follower, with the 10 kOhm source and the 20 pF load, in percent of the fundamental, from harmonics 2 to 9 over three whole periods after one period of settling. At each corner the `linearity` bench first fits the model from block runs on the drawn buffer, as the `model` bench does, and then sweeps the sine's peak at 100 Hz and its frequency at 250 mV peak. The specification's limit of 1 % applies at 250 mV peak and 100 Hz, which the `model` bench judges in CI.

The figures come from the extracted layout for the block runs, and the THD comes from the model fitted to them.

## THD against the peak (%)

| peak (mV), 100 Hz | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 | 0.021 | 0.018 | 0.065 |
| 100 | 0.025 | 0.013 | 0.089 |
| 150 | 0.048 | 0.031 | 0.110 |
| 200 | 0.081 | 0.066 | 0.140 |
| 250 | 0.128 | 0.121 | 0.181 |
| 300 | 0.183 | 0.193 | 0.229 |

## THD against the frequency (%)

| frequency (Hz), 250 mV peak | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 | 0.127 | 0.120 | 0.180 |
| 1 | 0.127 | 0.120 | 0.180 |
| 2 | 0.127 | 0.120 | 0.180 |
| 5 | 0.127 | 0.120 | 0.180 |
| 10 | 0.127 | 0.120 | 0.180 |
| 20 | 0.127 | 0.120 | 0.180 |
| 50 | 0.128 | 0.120 | 0.180 |
| 100 | 0.128 | 0.121 | 0.181 |
| 250 | 0.131 | 0.127 | 0.182 |

## Run

The run finished at 2026-12-24 05:16 UTC. `make linearity` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/linearity.toml linearity --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/linearity
```
