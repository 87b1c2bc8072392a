# glow-follower

glow-follower is a biasless unity-gain buffer on IHP SG13G2 for the 10-bit converter of an ECG and respiration patch. It follows a 10 kOhm source and drives the converter's 20 pF sampling capacitor from 1.08 V to 1.32 V and 0 to 70 C, with no reference, bias current or start-up circuit. It is a digital-based OTA built from sg13_lv inverters, NOR gates and tri-state drivers, rhigh resistors and cap_cmim capacitors. You connect `inn` to `out` to make the follower.

```
            rhigh summing network        chain P (gf_inv_in, gf_inv2, gf_inv x 2)
 inp --[R]--+-- xp ------------------------> p, pb ---+----> 2 x gf_nor2 -> 2 x gf_tristate --> out --+-- C_out 28.8 pF
 cmp --[R]--+                                          |                                            +-- 20 pF load
 cmp --[R]--+-- xn ------------------------> n, nb ---+----> 2 x gf_nor2 -> 1 x gf_tristate --> cmp --+-- C_cmp 2 pF
 inn --[R]--+            chain N (matched)                                            (fed back to the network)
```

The network forms `xp = (inp + cmp)/2` and `xn = (inn + cmp)/2`, and each chain squares its node against the trip point of its input inverter. The common-mode extractor closes a relay loop through `cmp`, which settles into a limit cycle of about 1 us at typical. A differential input shifts the two crossings of each cycle apart, and the output stage conducts for that interval, so the averaged circuit is a single-pole transconductor.

## Ports

| port | direction | function |
|---|---|---|
| inp | input | non-inverting input |
| inn | input | inverting input, tied to `out` in the follower |
| out | output | buffer output |
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | ground |

## Results

Every row is taken in the follower with the 10 kOhm source and the 20 pF load. The extracted figures come from the `signoff run signoff/follower.toml` of `make test` in the clean-clone CI run of commit f0fa5be, on the layout that `make layout` draws (Magic extraction, capacitance only), at the three corners with a 2 ns step ceiling. The model rows come from the `model` bench of that run, which fits the averaged Verilog-A model from block runs on the same extracted netlist. The schematic figures come from earlier `signoff sim` runs of the same benches on the hand-written levels with estimated wire loads, made before C_out was split into four plates of the same total area and before the step ceiling fell from 10 ns to 2 ns.

| row | limit | tt extracted | tt schematic | slow_cold extracted | slow_cold schematic | fast_hot extracted | fast_hot schematic | status |
|---|---|---|---|---|---|---|---|---|
| follow error (mV) | at most 20 | 5.82 | 5.37 | 5.41 | 4.93 | 7.16 | 6.94 | met |
| DC loop gain, two-level (dB) | at least 30 | 34.7 | 35.8 | 34.9 | 36.0 | 33.8 | 34.6 | met |
| GBW (kHz) | at least 20 | 66.6 | 72.6 | 46.5 | 51.5 | 94.0 | 102 | met |
| phase margin (deg) | at least 60 | 75.7 | 75.2 | 77.5 | 76.8 | 75.7 | 75.3 | met |
| phase margin, load disconnected (deg) | at least 60 | 66.9 | 66.0 | 70.0 | 69.2 | 65.8 | 65.2 | met |
| offset sigma, 30 samples (mV) | at most 4 (stretch 2) | 1.93 | 2.52 | | | | | met, stretch met in these 30 samples (see below) |
| ripple at VDD/2 (mVpp) | at most 3 | 0.46 | 0.18 | 0.32 | 0.21 | 0.60 | 0.05 | met |
| ripple at VDD/2 +- 250 mV (mVpp) | at most 3 | 1.79 | 1.58 | 1.88 | 1.66 | 1.87 | 1.58 | met |
| power (uW) | at most 30 (stretch 10) | 7.16 | 6.99 | | 2.85 | | 17.3 | met at tt, stretch met at tt |
| start-up settling (us) | at most 200 | 13.1 | 12.2 | 14.9 | 17.7 | 9.1 | 8.6 | met |
| THD of the model, 250 mV peak at 100 Hz (%) | at most 1 | 0.128 | | 0.121 | | 0.181 | | met |
| model GBW against the transistors (%) | at most 15 | 1.84 | | 1.82 | | 1.20 | | met |
| dead zone in vD (mV) | at most 0.3 at slow_cold | 0.074 | -0.01 | 0.098 | 0.10 | -0.18 | -0.05 | met |
| I_up at VDD/2 + 250 mV over VDD/2 | at least 0.85 at slow_cold | 0.75 | 0.75 | 0.77 | 0.77 | 0.74 | 0.74 | missed, pending |
| I_dn at VDD/2 - 250 mV over VDD/2 | at least 0.85 at slow_cold | 0.70 | 0.70 | 0.69 | 0.69 | 0.71 | 0.71 | missed, pending |

Power is specified at tt only, and CI runs it there alone. The dead zone and the drive ratios are judged at slow_cold, and the figures at the other corners are printed by the same `model` bench. The offset sigma of 30 samples moved from 2.60 mV to 1.93 mV when the Metal1 spacing was mended. Magic lists the devices of the extracted netlist in another order after that change, so each fixed seed draws its mismatch onto other devices, and 30 samples of a sigma near 2.5 mV spread by about 13 %. The 300-sample run on the same layout (`make mismatch`, `doc/mismatch.md`) gives 2.25 mV with a mean of -0.54 mV, against 2.52 mV over 300 samples of the earlier layout, so the stretch goal of 2 mV is met by these 30 samples only.

The model's parameters at each corner come from the same run:

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R, one leg (MOhm) | 2.74 | 3.64 | 1.83 |
| C at `out`, with the supply off (pF) | 28.96 | 31.84 | 26.09 |
| C_cmp (pF) | 2.03 | 2.23 | 1.83 |
| I_up, I_dn at VDD/2 (uA) | 2.62, 2.55 | 1.78, 1.90 | 3.29, 2.92 |
| trip point (V) | 0.575 | 0.498 | 0.663 |
| limit-cycle period T (us) | 1.13 | 1.55 | 0.79 |
| V_eff from the slope of `xp` (mV) | 59.2 | 59.0 | 54.0 |
| Gm (uS) | 20.9 | 15.4 | 28.1 |
| delay from the node crossing to the drive current (ns) | 45.8 | 69.1 | 33.5 |
| tau_x from the limit-cycle condition (us) | 0.69 | 0.86 | 0.45 |
| transistor GBW, model GBW (kHz) | 66.6, 65.3 | 46.5, 45.7 | 94.0, 92.9 |

The block benches `node`, `cm_loop` and `drive` measure the design point on the hand-written levels with estimated wire loads, because the buffer is drawn as one flat cell. The `delay` bench runs the extracted buffer instead, with `cmp` held at its own trip point, and times the labelled pull-up gate of the first output unit. `make blocks` runs all four, and CI runs only `delay`, whose figure the `chain_delay` row judges. The t_d figures are from `signoff sim` runs of `delay` on the extracted buffer, and the others from the earlier run of the schematic rows above.

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| trip point V_T (V) | 0.573 | 0.497 | 0.662 | |
| C_in at `xp` (fF) | 353 | 324 | 400 | about 100 |
| tau_x (us) | 0.60 | 0.74 | 0.45 | 0.15 to 0.3 at typical, exceeded |
| t_d for 5 mV, extracted (ns) | 76.1 | 121.8 | 45.6 | at most 100 |
| limit-cycle period T (us) | 1.03 | 1.40 | 0.72 | |
| V_eff (mV) | 59.6 | 57.7 | 51.6 | |
| Gm (uS) | 22.7 | 17.0 | 30.0 | |
| I_cm (uA) | 1.28 | 0.89 | 1.46 | at least 2.5 x network current |

The input pair is twice the planned gate area for the offset, so C_in and tau_x are above their first budgets. The phase margin is still 65.8 deg or more with the load disconnected, and the two-level loop gain is 33.8 dB or more. The drive ratios stay open because a driver whose gate is pulled to the rail works in triode over the whole output range (see `doc/design_notes.md`). `doc/datasheet.md` gathers the results with their curves, and `doc/linearity.md` gives the model's THD against the peak and the frequency.

## Model

`model/gf_buffer.va` is an averaged model of the buffer in duty-cycle form, with no events, that OpenVAF compiles into `build/model/gf_buffer.osdi` (module `gf_buffer_avg`, ports `inp inn out vdd vss`). It carries the summing network as four resistors with a node capacitance at `xp` and `xn`, the CM loop as an integrator on C_cmp driven by the common mode of `xp` and `xn` against the trip point, and the output current as I_up(out) d_up - I_dn(out) d_dn. Each duty is (xp - xn) / V_eff, less half the dead zone, clipped smoothly to 0 and 1, and it is taken after a first-order all-pass of T/4 + t_d. I_up and I_dn are interpolated through their five measured levels. The `model` bench fits every parameter at the corner it runs at and prints the `.model` line in its deck `thd.sp`, which you can copy into your own deck after `osdi build/model/gf_buffer.osdi`.

## Layout

![gf_buffer layout](doc/layout.png)

`layout/gf_buffer.tcl` draws the whole buffer as one cell of 120.2 um x 183.0 um (21,984 um2) with the PDK's device generators. The kit's KLayout DRC deck finds no error and LVS matches the schematic, both through `signoff run signoff/gf_buffer.toml`. The project's own check of LU.b and the wide-metal spacing rules (`make kit-rules`) also passes: every N+ area outside the N-well lies within 11.3 um of a contacted substrate tie, and no wide line on Metal1 to Metal5 has a neighbour closer than its rule. It found two cases of wide Metal1 at 0.2 um that the kit's deck passes, which are mended (see `doc/design_notes.md`). The largest items are C_out (19,200 um2 of MIM in four plates), the summing network (about 6,600 um2, under the MIM), C_cmp (about 1,340 um2) and the tri-state and logic rows (about 2,700 um2 together). The MIM covers the circuit, which is wired on Metal1 to Metal4, and its Metal5 plate is on `vss`. `layout/README.md` describes the floorplan.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). Open items are listed in `signoff/pending`, which CI prints.

## Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists the leaf cells |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and xschem symbols |
| Python 3.11 with numpy | the `glowmeasure` package and the post scripts |
| Magic | draws the layout with the PDK's device generators, and extracts it inside `signoff` |
| Netgen | LVS inside `signoff` |
| KLayout with its Python module (`$PYTHON_EXE`) | adds the rhigh marker layers to the GDS, DRC inside `signoff`, and the layout plot |
| OpenVAF | compiles the averaged Verilog-A model into `build/model/gf_buffer.osdi` |

`make test` builds a venv in `build/venv` with the PyPI packages of the project: numpy, pytest, klayout (for the kit-rule check and its tests) and matplotlib (for `make plots`).

## Usage

| command | what it does |
|---|---|
| `make` | netlists the cells, draws the layout and runs the follow bench at typical on the extracted netlist |
| `make test` | builds its venv with the test packages when it is missing, runs the measurement tests, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | builds `build/layout/gf_buffer.gds` and the LVS schematic `build/lvs/gf_buffer.spice` |
| `make layout-plot` | redraws `doc/layout.png` from the GDS |
| `make bench BENCH=loop CORNER=slow_cold` | runs one bench at one corner |
| `make blocks CORNER=tt` | runs the block benches that measure the design point |
| `make crossings` | runs dc_gain, loop, ripple and the block benches at the corners of `signoff/extra/crossings.toml` and writes `doc/crossings.md`, outside CI |
| `make mismatch` | runs the offset bench at tt with 300 fixed-seed mismatch samples (`SAMPLES`, on `JOBS` cores, default 4) and writes `doc/mismatch.md`, outside CI |
| `make startup-ramps` | runs start-up after 1 us, 10 us and 1 ms supply ramps at slow_cold and writes `doc/startup.md`, outside CI |
| `make linearity` | fits the model at each corner and runs its THD against the peak (50 to 300 mV) and the frequency (0.5 to 250 Hz), and writes `doc/linearity.md`, outside CI |
| `make model` | compiles `model/gf_buffer.va` with OpenVAF |
| `make kit-rules` | runs the project's own check of LU.b and the wide-metal spacing rules on the drawn buffer into `build/kit_rules/report.txt`; `make test` runs it too |
| `make plots` | draws the datasheet's curves into `doc/plots/` from a sign-off run (`RUN`, default `build/signoff/follower`) and the mismatch run (`MISMATCH`) |

Each of the four runs outside CI keeps its runs in `build/signoff/NAME/` and the output of `signoff sim` in `build/signoff/NAME.log`. It fails when a figure is missing, and its table still records the failures.

`.ci/run` installs what the build needs and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: `gf_inv_in`, `gf_inv2`, `gf_inv`, `gf_nor2`, `gf_tristate` |
| `spice/` | hand-written levels: `gf_sum_network`, `gf_chain`, `gf_output_stage`, `gf_cm_extractor`, `gf_buffer` |
| `layout/` | the Magic script that draws `gf_buffer`, the GDS layer step, the kit-rule check and the plot script |
| `model/` | the averaged Verilog-A model of `gf_buffer` |
| `benches/` | ngspice decks, post scripts and the command benches; `benches/blocks/` holds the block benches, `benches/extra/` the runs outside CI |
| `python/glowmeasure/` | measurement package (cycle averaging, tone gain and phase, two-level loop gain, ripple, settling) |
| `signoff/` | sign-off configurations (`follower.toml` of kind models, `gf_buffer.toml` of kind analog), the locked limits and the pending list; `signoff/extra/` holds the configurations run outside CI |
| `tests/` | measurement tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `doc/` | datasheet, design review table, design notes, the tables of the runs outside CI, the curves and the layout plot |

## References

The design follows the digital-based OTA described in *Digital-Based Amplifier on Flexible Substrate: Analysis and Design* (Master's thesis, Politecnico di Torino, 2022), Chapter 4, and in *A pseudo-CMOS digital-based OTA in 600 nm flexible IGZO TFT technology*, Section II. The transient FFT method for gain and phase follows Section III of the latter.
