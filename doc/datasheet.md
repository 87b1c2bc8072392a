# glow-follower datasheet

The figures and curves below come from the clean-clone CI run of commit a75a570 unless a row or caption says otherwise.

glow-follower is a biasless unity-gain buffer on IHP SG13G2 for the 10-bit converter of an ECG and respiration patch. It is a digital-based OTA. A summing network in rhigh feeds two matched inverter chains, and their outputs switch a NOR-driven tri-state output stage and a common-mode extractor that charges a cap_cmim capacitor. The buffer needs no reference, bias current or start-up circuit, and it comes up from the supply ramp on its own. You connect `inn` to `out` to make the follower, drive `inp` from the signal source and load `out` with the converter's sampling capacitor.

`gf_buffer` carries the trim delays of the pulse-width offset calibration at the inputs of its output decoder, and `gf_follower` adds the calibration itself around it (README, Offset calibration). Every offset figure below is untrimmed, at code 0.

## Pins

| pin | direction | function |
|---|---|---|
| inp | input | non-inverting input |
| inn | input | inverting input, connected to `out` for the follower |
| out | output | buffer output |
| cmp | output | the CM node, for the calibration's leg copy |
| clk | output | buffered copy of chain P's output, the calibration's clock |
| trim6..trim0 | input | trim code, sign-magnitude (`trim6` high is negative) |
| half | input | half an LSB against the code's sign, used by the calibration's search |
| vdd | supply | positive supply |
| vss | supply | ground |

Tie `trim6`..`trim0` and `half` low for no trim. Leave `cmp` and `clk` unloaded unless the calibration uses them.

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

The figures come from the runs below. The layout is the one that `make layout` draws, and Magic extracts it with capacitance only. The follower benches run gf_follower with the drawn buffer extracted and the calibration's leaf cells (`gf_inv`, `gf_inv_in`, `gf_cal_switch`, `gf_cal_sense_in`) from their schematics, at code 0 with `cal` low. Every follower deck and command bench runs with a 2 ns step ceiling.

| run | command | contents |
|---|---|---|
| CI | `make test` in a clean clone of commit a75a570 with an empty HOME, through `.ci/run`; its `signoff run` of `signoff/follower.toml`, `signoff/typical.toml`, `signoff/crossings_ci.toml` and `signoff/gf_buffer.toml` | every row at its corners; the model rows from the `model` bench, which fits the model from block runs on the same extracted netlist and plays the transistor loop tones; `chain_delay` from the `delay` bench on the extracted layout, from `xp` crossing its trip point to the pull-up gate of the first output unit, with `cmp` held |
| mismatch | `make mismatch` on commit ab35e4f | 300 fixed-seed mismatch samples of the `offset` bench at tt, on the buffer before the trim delays, with the same input pair and an earlier chain |
| linearity | `make linearity` | the model's THD against the peak and the frequency at each corner, in `doc/linearity.md`, on the buffer before the trim delays |

| row | figure | limit | tt | slow_cold | fast_hot | source | run | status |
|---|---|---|---|---|---|---|---|---|
| `follow_corners` | tracking error at VDD/2 and VDD/2 +- 250 mV (mV) | at most 20 | 4.163 | 3.800 | 5.544 | extracted layout | CI | met |
| `dc_loop_gain` | loop gain, two DC levels 200 mV apart (dB) | at least 30 | 37.98 | 38.94 | 36.66 | extracted layout | CI | met |
| `gbw` | unity crossing of the loop gain (kHz) | at least 20 | 81.19 | 56.45 | 115.4 | extracted layout | CI | met |
| `phase_margin` | phase margin (deg) | at least 60 | 75.86 | 77.25 | 75.76 | extracted layout | CI | met |
| `phase_margin_unloaded` | phase margin, 20 pF disconnected (deg) | at least 60 | 69.14 | 71.51 | 68.14 | extracted layout | CI | met |
| `offset_sigma` | offset sigma before trim, 30 samples (mV) | at most 4, tt | 3.242 | | | extracted layout | CI | met |
| `offset_sigma_stretch` | the same, stretch goal (mV) | at most 2, tt | 3.242 | | | extracted layout | CI | missed |
| `ripple` | output ripple at VDD/2 (mVpp) | at most 3 | 0.245 | 0.227 | 0.716 | extracted layout | CI | met |
| `ripple_full_scale` | output ripple at VDD/2 +- 250 mV, the larger (mVpp) | at most 3 | 1.334 | 1.262 | 1.734 | extracted layout | CI | met |
| `power` | supply power at VDD/2 (uW) | at most 30, tt | 8.827 | | | extracted layout | CI | met |
| `power_stretch` | the same, stretch goal (uW) | at most 10, tt | 8.827 | | | extracted layout | CI | met |
| `startup` | settling into 5 mV after a 10 us supply ramp (us) | at most 200 | 9.689 | 14.45 | 6.522 | extracted layout | CI | met |
| `thd` | THD for a 250 mV peak, 100 Hz input (%) | at most 1, worst corner | 0.1006 | 0.0922 | 0.1287 | model | CI | met |
| `thd_typical` | the same, from the fit alone (%) | at most 1, tt | 0.1006 | | | model | CI | met |
| `model_gbw_agreement` | model GBW against the extracted transistors (%) | at most 15 | 2.093 | 1.399 | 1.569 | model | CI | met |
| `chain_delay` | chain delay for 5 mV of overdrive (ns) | at most 100 | 61.16 | 104.2 | 34.02 | extracted layout | CI | missed at slow_cold, open |
| `dead_zone` | dead zone in vD with out held (mV) | at most 0.3, slow_cold | -0.083 | -0.004 | -0.110 | extracted layout | CI | met |
| `pull_up_full_scale` | pull-up current at VDD/2 + 250 mV over VDD/2 | at least 0.85, slow_cold | 0.752 | 0.774 | 0.744 | extracted layout | CI | out of reach, open |
| `pull_down_full_scale` | pull-down current at VDD/2 - 250 mV over VDD/2 | at least 0.85, slow_cold | 0.697 | 0.694 | 0.705 | extracted layout | CI | out of reach, open |

The `follow_typical` row judges the tt figure of `follow_corners` alone, and `thd_typical` (in `signoff/typical.toml`) is the short run on which the planted model faults are judged. Power is specified at tt only, and the offset at tt with 30 fixed seeds. The dead zone and the drive ratios are judged at slow_cold, and the figures at tt and fast_hot are printed by the same `model` bench. A dead zone below zero means that the two drive pulses overlap. The 30 samples of the CI run have a mean of -1.17 mV. Over the 300 samples of the mismatch run, on the buffer before the trim delays, the offset has a mean of -0.44 mV and a sigma of 2.86 mV.

The two drive ratios are out of reach. A driver whose gate is pulled to the rail works in triode over the whole output range, and the three attempts to raise each ratio are recorded in `doc/attempts/`. The follow error, the loop gain and the THD rows are met with the present ratios.

The chain delay misses its 100 ns budget at slow_cold by 4.2 ns, because the trim delays at the output decoder's inputs add their code-0 delay to the path. Its attempts are recorded in `doc/attempts/`, and the follow error, the loop gain and the phase margin are met with it.

The sign-off command is `signoff`. CI runs `signoff run` on each configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. In the CI run of a75a570, `signoff/follower.toml` ended in SIGNOFF OPEN, because the chain delay and the two drive ratios are open, `signoff/typical.toml` ended in SIGNOFF OPEN, because the listed fault below is open, and `signoff/crossings_ci.toml` and `signoff/gf_buffer.toml` ended in SIGNOFF PASS.

## Model

`model/gf_buffer.va` is the averaged model of the buffer, compiled by OpenVAF (module `gf_buffer_avg`, ports `inp inn out vdd vss`). It has no events. The summing network is four resistors R with a node capacitance at `xp` and `xn`, and the CM loop is an integrator on C_cmp whose current follows the common mode of `xp` and `xn` against the trip point. The output current is I_up(out) d_up - I_dn(out) d_dn, where each duty is (xp - xn) / V_eff less half the dead zone, clipped smoothly to 0 and 1 after a first-order all-pass of T/4 + t_d. The `model` bench fits it at each corner from runs of the extracted buffer: R and the capacitance at `out` with the supply off, I_up and I_dn with `out` held at seven levels (the model's five and the two full-scale ends), the trip point from a slow common-mode ramp, and T, Gm, the dead zone and t_d from the CM loop with `out` held while vD steps through 0 to 20 mV. Beside these runs it plays the transistor tones in the follower at |vD| of about 15 mV, with the middle tone again at half amplitude (the bench fails when the two GBW values differ by more than 5 %), and then measures the THD of the model and its GBW at the transistors' frequencies and |vD|.

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R, one leg (MOhm) | 2.74 | 3.64 | 1.80 |
| C at `out` (pF) | 38.58 | 42.42 | 34.75 |
| C_cmp (pF) | 3.77 | 4.14 | 3.39 |
| I_up, I_dn at VDD/2 (uA) | 3.93, 3.83 | 2.67, 2.85 | 4.94, 4.38 |
| trip point (V) | 0.576 | 0.500 | 0.664 |
| T (us) | 0.98 | 1.35 | 0.67 |
| Gm (uS) | 30.9 | 22.7 | 41.3 |
| t_d, node crossing to drive current (ns) | 36.9 | 60.8 | 25.6 |
| GBW, transistors and model (kHz) | 81.2, 79.5 | 56.5, 55.7 | 115.4, 113.6 |
| phase margin, transistors and model (deg) | 75.9, 65.1 | 77.3, 68.3 | 75.8, 65.8 |

The model's phase margin reads 9 to 11 deg low, because its node lag and all-pass hold more delay than the transistors show. No row judges it, so use the model for gain, bandwidth and distortion rather than for the margin. Its THD from 50 to 300 mV peak and from 0.5 to 250 Hz at every corner is in `doc/linearity.md`.

### Planted faults

CI plants five faults in copies of the project, each a patch in `tests/faults/` that states it is a deliberate test bug, and reruns the row that must catch it at every corner of that row. The model and logic faults stand in `signoff/typical.toml`, so that their reruns go beside the follower's corners, and the layout fault in `signoff/gf_buffer.toml`.

| fault | slip | row | result in the CI run |
|---|---|---|---|
| `swapped_decoder` | `p` and `pb` exchanged on the output decoder, in the schematic and the layout | `follow_typical` | caught: follow error 616.1 mV at tt |
| `pull_down_length` | the three pull-down nMOS of gf_tristate drawn 50 um long instead of 5 um | `thd_typical` | caught: THD 3.015 % at tt |
| `degeneration_10x` | both degeneration resistors of gf_tristate drawn ten times too long | `thd_typical` | missed, listed: the layout script refuses the faulted buffer, because the longer tri-state row no longer fits beside the trim rows; before the trim delays it built and read THD 0.123 % against 0.109 % at tt |
| `gf_cal_code_sync_reset` | the code register of gf_cal left out of the asynchronous reset | `cal_reset` | caught: 10,220 failures in the Icarus reset test |
| `pair_gate_from_xp` | the B fingers of the input pair drawn with their gates on `xp` instead of `xn` | LVS of gf_buffer | caught: `xp` and `xn` unmatched |

The degeneration slip stays in as a listed miss. The output stage and the CM extractor share one tri-state unit, so their currents move together, and Gm, which follows their ratio, hardly moves. This is the reason for building both from one unit (DR7 of the design review), and it makes the model's THD blind to this slip.

### Outside the locked corners

The rows that bind where the specification's ranges cross run in CI through `signoff/crossings_ci.toml`. At ss, 1.08 V, 70 C with rhigh and MIM at bcs, where R falls to about 0.68 of typical, the CI run of a75a570 gives 33.84 dB of two-level loop gain, 0.231 mVpp of ripple and 1.968 mVpp of full-scale ripple. At ff, 1.32 V, 0 C with rhigh and MIM at wcs it gives 62.18 deg of phase margin without the load. All are met. `make crossings` runs the loop, follow and delay benches on the extracted layout, and the block benches on the schematic, at every crossing of `signoff/extra/crossings.toml` (`doc/crossings.md`). That table was last made on the buffer before the trim delays, where every row was met at all seven crossings.

## Curves

`make plots` draws the curves below from recorded runs into `doc/plots/`. The curves here were drawn with `make plots RUN=build/signoff/ci MISMATCH=build/signoff/ci OFFSET_SAMPLES=30`, where `build/signoff/ci` holds the follower's sign-off folder of the CI run named above, so the offset histogram shows the 30 samples of `offset_sigma`. It reads the follower benches from `RUN` (default `build/signoff/follower`, which `make signoff` writes) and the offset samples from `MISMATCH` (default `build/signoff/mismatch`). The script measures every figure again from the waveforms with the project's measurement package and checks it against the bench's printed lines. It reads every run before it draws, and it exits with an error that names the file when a run, file or figure is missing or cannot be read.

![Loop gain and phase against frequency](plots/loop.png)

Loop gain magnitude and phase at each corner, from the three transient sine points that the `model` bench plays on the transistors about the unity crossing. The GBW is marked where |L| falls through 0 dB, with the phase margin at that frequency. Extracted layout, run CI.

![Start-up after a supply ramp](plots/startup.png)

`out` and `vdd` at each corner after a 10 us supply ramp, from the first 50 us of the `follow` bench, with the input following VDD/2. The lower panel shows `out` less its final value (its average over whole limit cycles from 40 us to 50 us) against the 5 mV band, and marks where it stays inside the band. Extracted layout, run CI.

![Offset histogram](plots/offset.png)

Signed input offset (`out` less the source, averaged over whole limit cycles) of the 30 fixed-seed mismatch samples of `offset_sigma` at tt, with the 4 mV limit on the sigma marked. Extracted layout, run CI.

![Harmonics of the model](plots/thd.png)

Harmonics of `v(out)` relative to the fundamental, at 1 to 9 times 100 Hz, for a 250 mV peak, 100 Hz input on VDD/2 at each corner, over the analysis window that the `model` bench prints. Model fitted on the extracted layout, run CI.

![gf_buffer layout](layout.png)

The drawn `gf_buffer` with the trim delays, 160.2 um x 200.8 um (32,162 um2), from `build/layout/gf_buffer.gds`, plotted by `make layout-plot`. The kit's KLayout DRC deck finds no error on it, and LVS matches the schematic, both through `signoff run signoff/gf_buffer.toml`. The project's own check of LU.b and the wide-metal spacing rules (`make kit-rules`) passes too, with every N+ area outside the N-well within 9.66 um of a contacted substrate tie (CI run). C_out is the MIM that covers most of the cell.

## Comparison with the reference designs

The design follows the digital-based OTA of the two documents below. Neither of them is on SG13G2, and their figures are anchors for comparison, never limits. Note that both reference designs drive 50 pF at a supply of about three volts, against 20 pF at 1.2 V here. The figures of this design are the tt figures of the extracted layout from the table above.

| figure | glow-follower | *Digital-Based Amplifier on Flexible Substrate: Analysis and Design* | *A pseudo-CMOS digital-based OTA in 600 nm flexible IGZO TFT technology* |
|---|---|---|---|
| technology | IHP SG13G2, sg13_lv | flexible IGZO TFT, 0.8 um (Table 5.2) | flexible IGZO TFT, 0.6 um (Table I) |
| supply (V) | 1.2 (1.08 to 1.32) | 3.3 (Table 5.2) | 3 (Section III, Table I) |
| load | 20 pF, 10 kOhm source | 50 pF // 8 MOhm (Table 5.2) | 50 pF // 4 MOhm (Section III, Table I) |
| GBW (kHz) | 81.2 (56.5 to 115.4 over corners) | 76 typical (Chapter 4, post-layout results), 86 Monte Carlo mean (Table 5.2) | 64.9 typical, 34.29 worst corner (Table I) |
| DC gain (dB) | 38.0, two DC levels | 37.08 typical (Chapter 4, post-layout results), 36.3 Monte Carlo mean (Table 5.2) | 33.8 typical, 26.2 worst corner (Table I) |
| THD (%) | 0.101 typical, 0.129 worst corner, 250 mV peak and 100 Hz (model) | 0.31 for a 10 Hz sine (Chapter 4, post-layout results) | 0.51 typical, 1.74 worst corner, 50 mV and 500 Hz (Section III) |
| power (uW) | 8.83 | 110.9 post-layout (Chapter 4, Monte Carlo simulation results), 113 Monte Carlo mean (Table 5.2) | 221 typical, 500 worst corner (Table I) |
| area (mm2) | 0.0322 | 0.0252 (Table 5.2) | 0.020 (Table I) |
| offset (mV) | sigma 3.242 over 30 samples; 2.86 over 300 samples, mean -0.44, on the buffer before the trim delays | mean -1, sigma 7.2 over 100 samples (Table 5.1) | not given |
