# glow-follower

glow-follower is a biasless unity-gain buffer on IHP SG13G2 for the 10-bit converter of an ECG and respiration patch. It follows a 10 kOhm source and drives the converter's 20 pF sampling capacitor from 1.08 V to 1.32 V and 0 to 70 C, with no reference, bias current or start-up circuit. It is a digital-based OTA built from sg13_lv inverters, NOR gates and tri-state drivers, rhigh resistors and cap_cmim capacitors. You connect `inn` to `out` to make the follower.

```
            rhigh summing network        chain P (gf_inv_in, gf_inv2, gf_inv x 2)
 inp --[R]--+-- xp ------------------------> p, pb ---+----> 2 x gf_nor2 -> 3 x gf_tristate --> out --+-- C_out 38.4 pF
 cmp --[R]--+                                          |                                            +-- 20 pF load
 cmp --[R]--+-- xn ------------------------> n, nb ---+----> 2 x gf_nor2 -> 2 x gf_tristate --> cmp --+-- C_cmp 3.75 pF
 inn --[R]--+            chain N (matched)                                            (fed back to the network)
```

The network forms `xp = (inp + cmp)/2` and `xn = (inn + cmp)/2`, and each chain squares its node against the trip point of its input inverter. The common-mode extractor closes a relay loop through `cmp`, which settles into a limit cycle of about 1 us at typical. A differential input shifts the two crossings of each cycle apart, and the output stage conducts for that interval, so the averaged circuit is a single-pole transconductor.

## Ports

| port | direction | function |
|---|---|---|
| inp | input | non-inverting input |
| inn | input | inverting input, tied to `out` in the follower |
| out | output | buffer output |
| cmp | output | the CM node, for the calibration's leg copy |
| clk | output | buffered copy of chain P's output, the calibration's clock |
| trim6..trim0 | input | trim code, sign-magnitude (`trim6` high is negative), 0 for no trim |
| half | input | half an LSB against the code's sign, used by the calibration's search |
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | ground |

These are the ports of `gf_buffer`. The follower with the offset calibration is `gf_follower`, described below.

## Results

Every row is taken in the follower with the 10 kOhm source and the 20 pF load, on gf_follower with the drawn buffer extracted (Magic extraction, capacitance only, 2 ns step ceiling) and the calibration's leaf cells (`gf_inv`, `gf_inv_in`, `gf_cal_switch`, `gf_cal_sense_in`) from their schematics, at code 0 with `cal` low. The figures come from the clean-clone `.ci/run` of commit a75a570 (its `signoff run` of `signoff/follower.toml`, `typical.toml` and `crossings_ci.toml`). The model rows come from the `model` bench of the same run, which fits the averaged Verilog-A model from block runs on the same extracted netlist.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| follow error (mV) | at most 20 | 4.163 | 3.800 | 5.544 | met |
| DC loop gain, two-level (dB) | at least 30 | 37.98 | 38.94 | 36.66 | met |
| GBW (kHz) | at least 20 | 81.19 | 56.45 | 115.4 | met |
| phase margin (deg) | at least 60 | 75.86 | 77.25 | 75.76 | met |
| phase margin, load disconnected (deg) | at least 60 | 69.14 | 71.51 | 68.14 | met |
| offset sigma, 30 samples (mV) | at most 4 (stretch 2) | 3.242 | | | met, stretch missed |
| ripple at VDD/2 (mVpp) | at most 3 | 0.245 | 0.227 | 0.716 | met |
| ripple at VDD/2 +- 250 mV (mVpp) | at most 3 | 1.334 | 1.262 | 1.734 | met |
| power (uW) | at most 30 (stretch 10) | 8.827 | | | met, stretch met |
| start-up settling (us) | at most 200 | 9.689 | 14.45 | 6.522 | met |
| THD of the model, 250 mV peak at 100 Hz (%) | at most 1 | 0.1006 | 0.0922 | 0.1287 | met |
| model GBW against the transistors (%) | at most 15 | 2.093 | 1.399 | 1.569 | met |
| chain delay t_d for 5 mV (ns) | at most 100 | 61.16 | 104.2 | 34.02 | missed at slow_cold, pending |
| dead zone in vD (mV) | at most 0.3 at slow_cold | | -0.004 | | met |
| I_up at VDD/2 + 250 mV over VDD/2 | at least 0.85 at slow_cold | | 0.774 | | out of reach, pending |
| I_dn at VDD/2 - 250 mV over VDD/2 | at least 0.85 at slow_cold | | 0.694 | | out of reach, pending |

The power of the drawn buffer alone, through `signoff/gf_buffer.toml` on its extracted netlist, is 8.815 uW at tt in the same run. The rows that bind at the crossings of the ranges also run in CI, through `signoff/crossings_ci.toml`: 33.84 dB of two-level loop gain, 0.231 mVpp of ripple and 1.968 mVpp of full-scale ripple at ss, 1.08 V, 70 C with rhigh and MIM at bcs, and 62.18 deg of phase margin without the load at ff, 1.32 V, 0 C with rhigh and MIM at wcs, all met. `make crossings` runs the whole crossing table (`doc/crossings.md`), which was last run on the buffer before the trim delays. Over 300 fixed-seed samples (`make mismatch`, `doc/mismatch.md`) the offset sigma is 2.86 mV with a mean of -0.44 mV, also on the buffer before the trim delays, whose input pair is the same. Start-up after supply ramps of 1 us, 10 us and 1 ms at slow_cold (`doc/startup.md`) is from that earlier buffer too.

The chain delay runs on the extracted buffer with `cmp` held at its own trip point, up to the labelled pull-up gate. At slow_cold it misses its 100 ns budget by 4.2 ns, because the trim delays add their code-0 delay to the path, and it stays on the pending list with its attempts (`doc/design_notes.md`, Chain delay with the trim delay). The drive ratios are out of reach with a rail-driven gate, which keeps the driver in triode over the whole output range, and the three attempts of each are recorded in `doc/attempts/`.

That CI run took 36 min 35 s of wall time and 231 CPU-minutes on an 8-core machine. Both are over the 30 minutes and 150 CPU-minutes aimed at, and the item stays on the pending list (`doc/design_notes.md`, One follower transient, and CI within the hour).

The model's parameters at each corner come from the same run:

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R, one leg (MOhm) | 2.74 | 3.64 | 1.80 |
| C at `out`, with the supply off (pF) | 38.6 | 42.4 | 34.8 |
| C_cmp (pF) | 3.77 | 4.14 | 3.39 |
| limit-cycle period T (us) | 0.98 | 1.35 | 0.67 |
| V_eff from the slope of `xp` (mV) | 57.1 | 58.5 | 52.7 |
| Gm (uS) | 30.9 | 22.7 | 41.3 |
| delay from the node crossing to the drive current (ns) | 36.9 | 60.8 | 25.6 |
| tau_x from the limit-cycle condition (us) | 0.64 | 0.74 | 0.44 |
| model GBW (kHz) | 79.5 | 55.7 | 113.6 |

`make blocks` runs the block benches `node`, `cm_loop` and `drive` on the hand-written levels with estimated wire loads, and `delay` on the extracted buffer. `doc/datasheet.md` gathers the results with their curves, and `doc/linearity.md` gives the model's THD against the peak and the frequency.

## Offset calibration

The second release adds a pulse-width offset calibration under a new top, `gf_follower`. It nulls the follower's input offset once, when you ask for it, and then holds a 7-bit sign-magnitude code with every clock stopped. The trim acts in time: `gf_trim_delay` delays, at the output decoder's inputs only, the rising edge of `p` and the falling edge of `n` for a positive code (the other two edges for a negative one), so both pulses of a limit cycle vanish together at an input offset of s_x d. The delay is a starved stage of the `gf_tristate` kind discharging a binary-weighted cap_cmim bank, so it follows C_code / C_cmp. During a decision the loop is opened, `inn` is switched onto `inp`, a copy of four fifths of one network leg is switched from `out` to `cmp` (so that the search also allows for the 10 kOhm source's drop), and `out` integrates the residual on C_out. A power-gated, auto-zeroed copy of gf_inv_in reads it. The sequencer `gf_cal` (`rtl/gf_cal.sv`) is clocked by a buffered copy of chain P's output and decides the sign at code 0, then six magnitude bits MSB first, each with 16 clock cycles of auto-zero and 32 of integration, with half an LSB taken off during magnitude decisions so that the search rounds. With `trim_load` high at the request, gf_cal refreshes a stored code instead. It keeps the sign and the upper five magnitude bits of `trim_in` and decides bit 0 alone, in 51 clock cycles against 339 for the whole search.

| port | direction | function |
|---|---|---|
| inp | input | follower input |
| out | output | follower output (`inn` is inside, switched to `out` at rest) |
| rst_n | input | asynchronous reset, low through the supply ramp: loop closed, code 0 or `trim_in` |
| cal | input | a rise after reset starts one calibration; hold it for at least 3 limit cycles each way |
| trim_load | input | while high and no calibration runs, the code is `trim_in`; high at the rise of `cal`, it makes the calibration one decision from `trim_in` |
| trim_in6..trim_in0 | input | code to load, `trim_in6` high is a negative code |
| cal_done | output | high once the calibration has ended and the loop is closed again |
| trim6..trim0 | output | the code in use |
| vdd, vss | supply | as the buffer |

The calibration's transistor runs stand outside CI: `make calibration-rows` runs the trim transfer on the buffer alone and the ripple at the code ends and one decision from a loaded code on gf_follower, at every corner, and `make calibration` runs the whole search at tt on three mismatch samples. The figures below come from those two targets on commit eb4ac3b, whose benches a75a570 keeps, and from the clean-clone CI run of a75a570, all with the drawn buffer extracted and the calibration's leaf cells from their schematics.

| item | limit | figure |
|---|---|---|
| trim LSB (mV) | at most 0.25 at every corner and at tt 1.08 V and 1.32 V | 0.2226 tt, 0.2137 and 0.2316 at tt 1.08 V and 1.32 V, 0.2370 slow_cold, 0.2262 fast_hot |
| trim range (mV) | at least 12 each way, at the same points | positive and negative codes: 13.91 and 14.14 tt, 13.33 and 13.60 at tt 1.08 V, 14.42 and 14.76 at tt 1.32 V, 14.75 and 15.12 slow_cold, 14.04 and 14.46 fast_hot |
| trim steps (mV a code) | none below 0 | 0.205 to 0.444, largest at the +31 to +32 carry; the first step from code 0 is 0.222 to 0.257, and the half step 0.117 to 0.127 |
| residual after one decision from a loaded code (mV) | at most 0.3 at every corner | -0.041 tt (code -1), -0.044 slow_cold (code -1), +0.140 fast_hot (code 0), each from the pair that the bench's survey picks |
| residual after a whole calibration (mV) | at most 0.3 at tt, every sample | -0.065 (code -5), -0.097 (code -23) and +0.026 (code -3) on samples 1 to 3 |
| calibration time (us) | at most 1000 at every corner | 327.5, 330.9 and 327.9 for the whole search at tt; 327.8 tt, 455.2 slow_cold and 224.7 fast_hot from one decision and the clock period |
| ripple at VDD/2 and at full scale, code -63 and +63 (mVpp) | at most 3 | 0.604 at VDD/2 (code +63) and 1.752 at full scale (code -63) at the worst, both at fast_hot |
| power, `cal` low (uW) | | 8.827 for gf_follower against 8.815 for the buffer alone (tt, CI run) |
| start-up, `cal` low (us) | at most 200 | 14.45 at slow_cold, the slowest corner (CI run) |
| chain delay t_d at code 0 (ns) | at most 100 | 61.16 tt, 104.2 slow_cold, 34.02 fast_hot (CI run): missed at slow_cold after three attempts, pending |
| added area (um2) | at most 6,000 with the logic | 2,850 for the trim delays; the logic is not through the kit's flow yet |

gf_cal reads cleanly in Yosys (`make logic-synth`: 153 generic cells, 28 flip-flops, the clock gate's latch the only one). Its reset test (160 cases over every combination of `cal`, `trim_load` and `sense`, five values of `trim_in` and four clock modes) and its sequence test (15 offsets at zero, one LSB, across and beyond the range, and 9 refreshes from a loaded code) run as the rows `cal_reset` and `cal_sequence` of the bench `cal_logic`, and the planted fault `gf_cal_code_sync_reset` (the code register left out of the asynchronous reset) fails `cal_reset`. The drawing of the switches, the leg copy and the sense, the logic's flow, the model's trim with the whole calibration on the model at every corner, the mismatch run of the calibrated follower and the drift are on the pending list.

## Model

`model/gf_buffer.va` is an averaged model of the buffer in duty-cycle form, with no events, that OpenVAF compiles into `build/model/gf_buffer.osdi` (module `gf_buffer_avg`, ports `inp inn out vdd vss`). It carries the summing network as four resistors with a node capacitance at `xp` and `xn`, the CM loop as an integrator on C_cmp driven by the common mode of `xp` and `xn` against the trip point, and the output current as I_up(out) d_up - I_dn(out) d_dn. Each duty is (xp - xn) / V_eff, less half the dead zone, clipped smoothly to 0 and 1, and it is taken after a first-order all-pass of T/4 + t_d. I_up and I_dn are interpolated through their five measured levels. The `model` bench fits every parameter at the corner it runs at and prints the `.model` line in its deck `thd.sp`, which you can copy into your own deck after `osdi build/model/gf_buffer.osdi`.

## Layout

![gf_buffer layout](doc/layout.png)

`layout/gf_buffer.tcl` draws the whole buffer, with the trim delays of the calibration, as one cell of 160.2 um x 200.8 um (32,162 um2) with the PDK's device generators. The trim delays add 2,850 um2, nearly all of it the strip of bank plates along the bottom edge. The kit's KLayout DRC deck finds no error and LVS matches the schematic, both through `signoff run signoff/gf_buffer.toml`. The project's own check of LU.b and the wide-metal spacing rules (`make kit-rules`) also passes. The largest items are C_out (25,600 um2 of MIM in five plates), the summing network (about 6,600 um2, under the MIM), C_cmp (2,500 um2) and the tri-state and logic rows. The MIM covers the circuit, which is wired on Metal1 to Metal4, and its Metal5 plate is on `vss`. The pull-up gate of the first output unit carries the label `xout_xu1_upb`, which the `delay` bench probes. `layout/README.md` describes the floorplan.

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
| Icarus Verilog 13 (`iverilog`, `vvp`) | runs gf_cal's testbenches, and gf_cal inside ngspice through d_cosim |
| Yosys with `read_slang` | `make logic-synth`, a generic synthesis of gf_cal |

`make test` builds a venv in `build/venv` with the PyPI packages of the project: numpy, pytest, klayout (for the kit-rule check and its tests) and matplotlib (for `make plots`).

## Usage

| command | what it does |
|---|---|
| `make` | netlists the cells, draws the layout and runs the follow bench at typical on the extracted netlist |
| `make test` | builds its venv with the test packages when it is missing, runs the measurement tests and the kit-rule check, then `signoff run` whole on each configuration in `signoff/` side by side (the follower at tt, slow_cold and fast_hot, the planted faults with the rows at tt that catch them in `typical.toml`, the binding crossings in `crossings_ci.toml`, and the drawn buffer), each with its log in `build/signoff/logs/`, and prints the logs, the exit status of each run and the wall and CPU time of them all; it fails if any run fails |
| `make run-times RUN=build/signoff/follower` | prints the time of each bench run of a sign-off run, from the files of its run folders, with the faults phase fault by fault |
| `make layout` | builds `build/layout/gf_buffer.gds` and the LVS schematic `build/lvs/gf_buffer.spice` |
| `make layout-plot` | redraws `doc/layout.png` from the GDS |
| `make bench BENCH=loop CORNER=slow_cold` | runs one bench at one corner |
| `make blocks CORNER=tt` | runs the block benches that measure the design point |
| `make crossings` | runs follow, loop, loop_unloaded and the block benches at the corners of `signoff/extra/crossings.toml` and writes `doc/crossings.md`, outside CI |
| `make mismatch` | runs the offset bench at tt with 300 fixed-seed mismatch samples (`SAMPLES`, on `JOBS` cores, default 4) and writes `doc/mismatch.md`, outside CI |
| `make startup-ramps` | runs start-up after 1 us, 10 us and 1 ms supply ramps at slow_cold and writes `doc/startup.md`, outside CI |
| `make calibration` | runs the whole calibration on transistors at tt with gf_cal in the loop, on 3 fixed-seed mismatch samples (`CAL_SAMPLES`, on `JOBS` cores), through `signoff/extra/calibration.toml`, outside CI |
| `make calibration-rows` | runs the trim transfer (`trim`), the ripple with the code at -63 and +63 (`ripple_trim`) and one decision from a loaded code (`decision`) on transistors at every corner, through `signoff/extra/calibration.toml`, outside CI; it fails when a row is missed |
| `make linearity` | fits the model at each corner and runs its THD against the peak (50 to 300 mV) and the frequency (0.5 to 250 Hz), and writes `doc/linearity.md`, outside CI |
| `make model` | compiles `model/gf_buffer.va` with OpenVAF |
| `make logic` | compiles `rtl/gf_cal.sv` into `build/logic/gf_cal.vvp` for d_cosim |
| `make logic-synth` | synthesises gf_cal with Yosys and prints its cell count |
| `make kit-rules` | runs the project's own check of LU.b and the wide-metal spacing rules on the drawn buffer into `build/kit_rules/report.txt`; `make test` runs it too |
| `make plots` | draws the datasheet's curves into `doc/plots/` from a sign-off run (`RUN`, default `build/signoff/follower`) and the mismatch run (`MISMATCH`) |

Each of the six runs outside CI keeps its runs in `build/signoff/NAME/` and the output of `signoff sim` in `build/signoff/NAME.log`. It fails when a figure is missing, and its table still records the failures.

`.ci/run` installs what the build needs and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: `gf_inv_in`, `gf_inv2`, `gf_inv`, `gf_nor2`, `gf_tristate`, and for the calibration `gf_starve`, `gf_mux2`, `gf_cal_switch`, `gf_cal_sense_in` |
| `spice/` | hand-written levels: `gf_sum_network`, `gf_chain`, `gf_trim_delay`, `gf_output_stage`, `gf_cm_extractor`, `gf_buffer`, `gf_cal_sense`, `gf_follower`, and `gf_cal`, the d_cosim wrapper of the logic |
| `rtl/` | `gf_cal.sv`, the calibration sequencer |
| `layout/` | the Magic script that draws `gf_buffer`, the GDS layer step, the kit-rule check and the plot script |
| `model/` | the averaged Verilog-A model of `gf_buffer` |
| `benches/` | ngspice decks, post scripts and the command benches; `benches/blocks/` holds the block benches, `benches/extra/` the runs outside CI |
| `python/glowmeasure/` | measurement package (cycle averaging, tone gain and phase, two-level loop gain, ripple, settling) |
| `signoff/` | sign-off configurations (`follower.toml`, `typical.toml` and `crossings_ci.toml` of kind models, `gf_buffer.toml` of kind analog), the locked limits and the pending list; `signoff/extra/` holds the configurations run outside CI |
| `tests/` | measurement tests, the Icarus testbenches of gf_cal in `tests/gf_cal/`, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `doc/` | datasheet, design review table, design notes, the tables of the runs outside CI, the curves and the layout plot |

## References

The design follows the digital-based OTA described in *Digital-Based Amplifier on Flexible Substrate: Analysis and Design* (Master's thesis, Politecnico di Torino, 2022), Chapter 4, and in *A pseudo-CMOS digital-based OTA in 600 nm flexible IGZO TFT technology*, Section II. The transient FFT method for gain and phase follows Section III of the latter.
