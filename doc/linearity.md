# Linearity of the averaged model

The tables give the THD of the averaged Verilog-A model in the follower, with the 10 kOhm source and the 20 pF load, in percent of the fundamental, from harmonics 2 to 9 over three whole periods after one period of settling. At each corner the `linearity` bench first fits the model from block runs on the drawn buffer, as the `model` bench does, and then sweeps the sine's peak at 100 Hz and its frequency at 250 mV peak. The specification's limit of 1 % applies at 250 mV peak and 100 Hz, which the `model` bench judges in CI.

The figures come from the extracted layout for the block runs, and the THD comes from the model fitted to them.

## THD against the peak (%)

| peak (mV), 100 Hz | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 | 0.017 | 0.009 | 0.033 |
| 100 | 0.029 | 0.008 | 0.091 |
| 150 | 0.048 | 0.023 | 0.130 |
| 200 | 0.074 | 0.050 | 0.156 |
| 250 | 0.108 | 0.092 | 0.185 |
| 300 | 0.149 | 0.146 | 0.220 |

## THD against the frequency (%)

| frequency (Hz), 250 mV peak | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 | 0.108 | 0.090 | 0.185 |
| 1 | 0.108 | 0.090 | 0.185 |
| 2 | 0.108 | 0.090 | 0.185 |
| 5 | 0.108 | 0.090 | 0.185 |
| 10 | 0.108 | 0.090 | 0.185 |
| 20 | 0.108 | 0.090 | 0.185 |
| 50 | 0.108 | 0.091 | 0.185 |
| 100 | 0.108 | 0.092 | 0.185 |
| 250 | 0.111 | 0.098 | 0.186 |

## Run

The run finished at 2026-12-24 21:03 UTC. `make linearity` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/linearity.toml linearity --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/linearity
```
