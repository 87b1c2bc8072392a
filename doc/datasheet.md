# glow-follower datasheet

The figures and curves below are those of the previous design point (two output units, one CM unit, C_out 28.8 pF, C_cmp 2 pF and a 10 um2 input pair), from the CI run of commit f0fa5be. The README's Results give the figures of the present design point from the CI run of commit ab35e4f.

glow-follower is a biasless unity-gain buffer on IHP SG13G2 for the 10-bit converter of an ECG and respiration patch. It is a digital-based OTA. A summing network in rhigh feeds two matched inverter chains, and their outputs switch a NOR-driven tri-state output stage and a common-mode extractor that charges a cap_cmim capacitor. The buffer needs no reference, bias current or start-up circuit, and it comes up from the supply ramp on its own. You connect `inn` to `out` to make the follower, drive `inp` from the signal source and load `out` with the converter's sampling capacitor.

This release contains no logic and has no control pins. The pulse-width offset calibration comes in a later release, and every offset figure below is untrimmed.

## Pins

| pin | direction | function |
|---|---|---|
| inp | input | non-inverting input |
| inn | input | inverting input, connected to `out` for the follower |
| out | output | buffer output |
| vdd | supply | positive supply |
| vss | supply | ground |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 V to 1.32 V, sg13_lv devices |
| temperature | 0 to 70 C |
| input common mode | VDD/2 |
| signal range | VDD/2 +- 250 mV |
| source impedance | 10 kOhm |
| load | 20 pF |
| signal band | 0.5 Hz to 250 Hz |

The output carries a small ripple at the limit cycle of the common-mode loop, which runs at about 1 us at typical. Because the loop keeps its phase margin with the 20 pF disconnected, you can open the converter's sampling switch at any time.

## Results

Every figure is taken in the follower with the 10 kOhm source and the 20 pF load, at the three corners below.

| corner | process | supply | temperature | rhigh and MIM |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot | ff | 1.32 V | 70 C | bcs |

The figures come from the runs below. The layout is the one that `make layout` draws, and Magic extracts it with capacitance only. Every follower deck and command bench runs with a 2 ns step ceiling.

| run | command | contents |
|---|---|---|
| CI | `make test` in a clean clone of commit f0fa5be with an empty HOME, through `.ci/run`; its `signoff run signoff/follower.toml` | every row at its corners, on the extracted layout; the model rows from the `model` bench, which fits the model from block runs on the same extracted netlist |
| mismatch | `make mismatch` (`signoff sim signoff/follower.toml offset --corner tt --samples 300`) | 300 fixed-seed mismatch samples of the `offset` bench at tt, on the extracted layout |
| delay | `signoff sim signoff/follower.toml delay --corner C` at each corner | `chain_delay` on the extracted layout, from `xp` crossing its trip point to the pull-up gate of the first output unit, with `cmp` held |
| linearity | `make linearity` | the model's THD against the peak and the frequency at each corner, in `doc/linearity.md` |

| row | figure | limit | tt | slow_cold | fast_hot | source | run | status |
|---|---|---|---|---|---|---|---|---|
| `follow_corners` | tracking error at VDD/2 and VDD/2 +- 250 mV (mV) | at most 20 | 5.82 | 5.41 | 7.16 | extracted layout | CI | met |
| `dc_loop_gain` | loop gain, two DC levels 200 mV apart (dB) | at least 30 | 34.7 | 34.9 | 33.8 | extracted layout | CI | met |
| `gbw` | unity crossing of the loop gain (kHz) | at least 20 | 66.6 | 46.5 | 94.0 | extracted layout | CI | met |
| `phase_margin` | phase margin (deg) | at least 60 | 75.7 | 77.5 | 75.7 | extracted layout | CI | met |
| `phase_margin_unloaded` | phase margin, 20 pF disconnected (deg) | at least 60 | 66.9 | 70.0 | 65.8 | extracted layout | CI | met |
| `offset_sigma` | offset sigma before trim, 30 samples (mV) | at most 4, tt | 1.93 | | | extracted layout | CI | met |
| `offset_sigma_stretch` | the same, stretch goal (mV) | at most 2, tt | 1.93 | | | extracted layout | CI | met in these 30 samples |
| `ripple` | output ripple at VDD/2 (mVpp) | at most 3 | 0.46 | 0.32 | 0.60 | extracted layout | CI | met |
| `ripple_full_scale` | output ripple at VDD/2 +- 250 mV, the larger (mVpp) | at most 3 | 1.79 | 1.88 | 1.87 | extracted layout | CI | met |
| `power` | supply power at VDD/2 (uW) | at most 30, tt | 7.16 | | | extracted layout | CI | met |
| `power_stretch` | the same, stretch goal (uW) | at most 10, tt | 7.16 | | | extracted layout | CI | met |
| `startup` | settling into 5 mV after a 10 us supply ramp (us) | at most 200 | 13.1 | 14.9 | 9.06 | extracted layout | CI | met |
| `thd` | THD for a 250 mV peak, 100 Hz input (%) | at most 1, worst corner | 0.128 | 0.121 | 0.181 | model | CI | met |
| `model_gbw_agreement` | model GBW against the extracted transistors (%) | at most 15 | 1.84 | 1.82 | 1.20 | model | CI | met |
| `chain_delay` | chain delay for 5 mV of overdrive (ns) | at most 100 | 76.1 | 121.8 | 45.6 | extracted layout | delay | missed at slow_cold, open |
| `dead_zone` | dead zone in vD with out held (mV) | at most 0.3, slow_cold | 0.074 | 0.098 | -0.18 | extracted layout | CI | met |
| `pull_up_full_scale` | pull-up current at VDD/2 + 250 mV over VDD/2 | at least 0.85, slow_cold | 0.752 | 0.774 | 0.744 | extracted layout | CI | missed, open |
| `pull_down_full_scale` | pull-down current at VDD/2 - 250 mV over VDD/2 | at least 0.85, slow_cold | 0.697 | 0.694 | 0.705 | extracted layout | CI | missed, open |

The `follow_typical` row judges the tt figure of `follow_corners` alone. Power is specified at tt only, and the offset at tt with 30 fixed seeds. The dead zone and the drive ratios are judged at slow_cold, and the figures at tt and fast_hot are printed by the same `model` bench. Over the 300 samples of the mismatch run the offset has a mean of -0.54 mV and a sigma of 2.25 mV, so the stretch goal of 2 mV holds for CI's 30 samples and not for the design.

The two drive ratios are open items. A driver whose gate is pulled to the rail works in triode over the whole output range, and three attempts to raise the ratios are recorded in the design notes (Full-scale drive ratios below 0.85). The follow error, the loop gain and the THD rows are met with the present ratios.

The chain delay is also open. On the extracted layout it reads 121.8 ns at slow_cold against 100 ns, where the hand-written levels with estimated wire loads gave 82.5 ns. The drawn wiring on the first inverter's output `s1` (7.6 fF against 2 fF estimated) and on `s2` accounts for most of it: the same schematic bench with only those two loads raised gives 116.2 ns.

The sign-off command is `signoff`. CI runs `signoff run` on each configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. For `signoff/follower.toml` the last line of the CI run is SIGNOFF OPEN, because the two drive ratios and the listed fault below are open, and `signoff/gf_buffer.toml` ends in SIGNOFF PASS.

## Model

`model/gf_buffer.va` is the averaged model of the buffer, compiled by OpenVAF (module `gf_buffer_avg`, ports `inp inn out vdd vss`). It has no events. The summing network is four resistors R with a node capacitance at `xp` and `xn`, and the CM loop is an integrator on C_cmp whose current follows the common mode of `xp` and `xn` against the trip point. The output current is I_up(out) d_up - I_dn(out) d_dn, where each duty is (xp - xn) / V_eff less half the dead zone, clipped smoothly to 0 and 1 after a first-order all-pass of T/4 + t_d. The `model` bench fits it at each corner from runs of the extracted buffer: R and the capacitance at `out` with the supply off, I_up and I_dn with `out` held at seven levels (the model's five and the two full-scale ends), the trip point from a slow common-mode ramp, and T, Gm, the dead zone and t_d from the CM loop with `out` held while vD steps through 0 to 20 mV. It then measures the THD and the GBW of the model in the follower, and the GBW of the transistors at the same |vD| of about 15 mV.

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R, one leg (MOhm) | 2.74 | 3.64 | 1.83 |
| C at `out` (pF) | 28.96 | 31.84 | 26.09 |
| C_cmp (pF) | 2.03 | 2.23 | 1.83 |
| I_up, I_dn at VDD/2 (uA) | 2.62, 2.55 | 1.78, 1.90 | 3.29, 2.92 |
| trip point (V) | 0.575 | 0.498 | 0.663 |
| T (us) | 1.13 | 1.55 | 0.79 |
| Gm (uS) | 20.9 | 15.4 | 28.1 |
| t_d, node crossing to drive current (ns) | 45.8 | 69.1 | 33.5 |
| GBW, transistors and model (kHz) | 66.6, 65.3 | 46.5, 45.7 | 94.0, 92.9 |
| phase margin, transistors and model (deg) | 75.7, 67.7 | 77.5, 69.7 | 75.7, 68.9 |

The model's phase margin reads about 8 deg low, because its node lag and all-pass hold more delay than the transistors show. No row judges it, so use the model for gain, bandwidth and distortion rather than for the margin. Its THD stays under 0.23 % from 50 to 300 mV peak and from 0.5 to 250 Hz at every corner (`doc/linearity.md`).

### Planted faults

CI plants three faults in copies of the project, each a patch in `tests/faults/` that states it is a deliberate test bug, and reruns the row that must catch it at every corner of that row.

| fault | slip | row | result |
|---|---|---|---|
| `swapped_decoder` | `p` and `pb` exchanged on the output decoder, in the schematic and the layout | `follow_typical` | caught: follow error 494 mV at tt |
| `pull_down_length` | the three pull-down nMOS of gf_tristate drawn 50 um long instead of 5 um | `thd` | caught: THD 4.36 %, 3.11 % and 8.98 % at tt, slow_cold and fast_hot |
| `degeneration_10x` | both degeneration resistors of gf_tristate drawn ten times too long | `thd` | missed, listed: THD 0.129 %, 0.122 % and 0.173 % against 0.128 %, 0.121 % and 0.181 % |

The degeneration slip stays in as a listed miss. The output stage and the CM extractor share one tri-state unit, so their currents move together, and Gm, which follows their ratio, hardly moves. This is the reason for building both from one unit (DR7 of the design review), and it makes the model's THD blind to this slip.

### Outside the locked corners

`make crossings` runs the loop, DC gain and ripple benches on the extracted layout at the corners that cross the specification's ranges in the other directions (Block and loop figures at the crossings). At ss, 1.08 V, 70 C with rhigh and MIM at bcs, the two-level loop gain is 29.8 dB against 30 dB and the full-scale ripple 3.73 mV against 3 mV, because R falls to about 0.68 of typical there. Every other crossing meets both rows. This case is not mended in this release. Of three attempts recorded in the design notes, the third (three output units, two CM units, C_cmp 3 pF and C_out 38.4 pF, 28,800 um2) meets both rows at every crossing on its own extracted layout, and it waits for a full run before it replaces the drawn buffer.

## Curves

`make plots` draws the curves below from recorded runs into `doc/plots/`. The curves here were drawn with `make plots RUN=build/signoff/ci`, where `build/signoff/ci` holds the sign-off folder of the CI run named above, and with the mismatch run of the same layout. It reads the follower benches from `RUN` (default `build/signoff/follower`, which `make signoff` writes) and the offset samples from `MISMATCH` (default `build/signoff/mismatch`). The script measures every figure again from the waveforms with the project's measurement package and checks it against the bench's printed lines. It reads every run before it draws, and it exits with an error that names the file when a run, file or figure is missing or cannot be read.

![Loop gain and phase against frequency](plots/loop.png)

Loop gain magnitude and phase at each corner, from the three transient sine points of the `loop` bench about the unity crossing. The GBW is marked where |L| falls through 0 dB, with the phase margin at that frequency. Extracted layout, run CI.

![Start-up after a supply ramp](plots/startup.png)

`out` and `vdd` at each corner after a 10 us supply ramp, from the `startup` bench, with the input following VDD/2. The lower panel shows `out` less its final value (its average over whole limit cycles from 80 us to 100 us) against the 5 mV band, and marks where it stays inside the band. Extracted layout, run CI.

![Offset histogram](plots/offset.png)

Signed input offset (`out` less the source, averaged over whole limit cycles) of the 300 fixed-seed mismatch samples at tt, with the 4 mV limit on the sigma marked. Extracted layout, run mismatch.

![Harmonics of the model](plots/thd.png)

Harmonics of `v(out)` relative to the fundamental, at 1 to 9 times 100 Hz, for a 250 mV peak, 100 Hz input on VDD/2 at each corner, over the analysis window that the `model` bench prints. Model fitted on the extracted layout, run CI.

![gf_buffer layout](layout.png)

The drawn `gf_buffer`, 120.2 um x 183.0 um (21,984 um2), from `build/layout/gf_buffer.gds`, plotted by `make layout-plot`. The kit's KLayout DRC deck finds no error on it, and LVS matches the schematic, both through `signoff run signoff/gf_buffer.toml`. The project's own check of LU.b and the wide-metal spacing rules (`make kit-rules`) passes too, with every N+ area outside the N-well within 11.3 um of a contacted substrate tie. C_out is the MIM that covers most of the cell.

## Comparison with the reference designs

The design follows the digital-based OTA of the two documents below. Neither of them is on SG13G2, and their figures are anchors for comparison, never limits. Note that both reference designs drive 50 pF at a supply of about three volts, against 20 pF at 1.2 V here. The figures of this design are the tt figures of the extracted layout from the table above.

| figure | glow-follower | *Digital-Based Amplifier on Flexible Substrate: Analysis and Design* | *A pseudo-CMOS digital-based OTA in 600 nm flexible IGZO TFT technology* |
|---|---|---|---|
| technology | IHP SG13G2, sg13_lv | flexible IGZO TFT, 0.8 um (Table 5.2) | flexible IGZO TFT, 0.6 um (Table I) |
| supply (V) | 1.2 (1.08 to 1.32) | 3.3 (Table 5.2) | 3 (Section III, Table I) |
| load | 20 pF, 10 kOhm source | 50 pF // 8 MOhm (Table 5.2) | 50 pF // 4 MOhm (Section III, Table I) |
| GBW (kHz) | 66.6 (46.5 to 94.0 over corners) | 76 typical (Chapter 4, post-layout results), 86 Monte Carlo mean (Table 5.2) | 64.9 typical, 34.29 worst corner (Table I) |
| DC gain (dB) | 34.7, two DC levels | 37.08 typical (Chapter 4, post-layout results), 36.3 Monte Carlo mean (Table 5.2) | 33.8 typical, 26.2 worst corner (Table I) |
| THD (%) | 0.128 typical, 0.181 worst corner, 250 mV peak and 100 Hz (model) | 0.31 for a 10 Hz sine (Chapter 4, post-layout results) | 0.51 typical, 1.74 worst corner, 50 mV and 500 Hz (Section III) |
| power (uW) | 7.16 | 110.9 post-layout (Chapter 4, Monte Carlo simulation results), 113 Monte Carlo mean (Table 5.2) | 221 typical, 500 worst corner (Table I) |
| area (mm2) | 0.0220 | 0.0252 (Table 5.2) | 0.020 (Table I) |
| offset (mV) | sigma 2.25 over 300 samples, mean -0.54 | mean -1, sigma 7.2 over 100 samples (Table 5.1) | not given |
