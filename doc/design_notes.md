# Design notes

Each entry is a failure met while the buffer was built, with its cause and the fix. Figures name the bench and corner that produced them, and all come from the schematic.

## Full-scale ripple above 3 mV

At VDD/2 + 250 mV and VDD/2 - 250 mV the network draws about 100 nA from `out`, and the output stage only conducts near the limit-cycle crossings. With the 20 pF load alone the `ripple` bench gave 5.3 mV and 6.7 mV at tt, against 0.82 mV at VDD/2. The cause is the droop of `out` between pulses, I_load x (gap between pulses) / C_L. A second term comes from the long-channel drivers. Each pull-down pulse first lifts `out` by about 1 mV at slow_cold, because the channel charge of the 10 um devices is drawn from `out` before their current flows, and the charge returns at turn-off. The useful charge of one pulse (0.6 uA for about 30 ns a unit) is smaller than that channel charge.

Attempt 1: C_out of about 29.4 pF (four 70 um x 70 um cap_cmim units) was added inside the output stage, and the stage went from four to six driver units to keep the phase margin with the load disconnected. The whole sign-off run then gave 2.44 mV at tt, 6.68 mV at slow_cold and 3.31 mV at fast_hot.

The slow_cold figure was mostly the bench. Its full-scale levels lasted 30 us, and the 500 mV step from the high to the low level slews for about 12 us at slow_cold and creeps another 2 mV until about 90 us, inside the window. The full-scale levels now last 45 us and are measured over their last 15 us. slow_cold then gave 2.31 mV, and fast_hot still 3.31 mV at the low level.

Attempt 2: C_out was raised to about 38.4 pF (four 80 um x 80 um units). The whole sign-off run then gave 2.06 mV at tt, 1.95 mV at slow_cold and 2.82 mV at fast_hot, so the row is met.

## Loop margin with the sampling capacitor disconnected

With only the 20 pF load on `out`, removing it leaves the wiring capacitance and the crossing frequency rises about 40 times. C_out (see above) now holds the margin. The `loop_unloaded` bench gave 65.5 deg at tt and 66.6 deg at slow_cold, and `loop` with the load gave 75.4 deg and 75.6 deg.

## Driver pull-down over the length limit

The first pull-down was one sg13_lv_nmos of 0.15 um x 30 um, beyond the PDK's 10 um length limit for that device. It is now three 0.15 um x 10 um devices in series.

## Loop bench window past the end of the transient

The stop time was printed with six digits and fell a few picoseconds short of the analysis window, so the tone fit refused the record. The transient now runs 0.05 period past the window.

## Timestep too small at fast_hot

One loop pass at fast_hot stopped with "timestep too small" at node `inp` during the DC settle with the default 25 ns step ceiling. The bench runner now sets a 10 ns ceiling, and the same deck then completes.

## Two sign-off runs in one folder

Two `signoff sim` calls of the same bench at different corners share `build/signoff/follower.sim.BENCH`, and the second refuses to start. Give each concurrent run its own `--out` folder (the Makefile's `bench` and `blocks` targets do).

## Windows inside the start-up transient

With C_out at 38 pF, start-up at slow_cold settles near 30 us, and the ripple bench's VDD/2 window of 25 to 40 us read 3.02 mV against a steady 0.32 mV. The mid level now lasts until 60 us and is measured over its last 15 us. The offset and power windows moved to end at 60 us, and the loop bench starts its sine at 30 us.

## Loop bench CPU time

With C_out the crossing falls to 70 to 125 kHz, so each of the five transients of the loop bench runs for 60 to 90 us. The sine now runs for one settling period and three measured periods, and the bench still took 3 min 47 s at tt on one core. In the whole CI run on 8 cores the loop benches took 3.3 to 4.1 min each, over the 3 min aimed at for one bench. The other benches took at most 3 min (ripple at fast_hot), and the offset bench at most 42 s a sample.

The loop bench now runs two transients instead of five (see Loop tone runs below).

## Offset sigma close to the 4 mV row

The first cut gave 3.66 mV over the 30 fixed-seed samples. To find its sources, the `offset` bench was run at tt with the kit's mismatch switched off (`mm_ok=0`) on every device outside one group. The rhigh network kept its mismatch in each run, and by hand it adds about 0.03 mV.

| devices with mismatch | samples | sigma (mV) |
|---|---|---|
| gf_inv_in only | 30 | 3.12 |
| gf_inv2 only | 16 | 0.21 |
| gf_inv, gf_nor2, gf_tristate only | 16 | 0.14 |

The input pair sets the offset. The kit's coefficients (3.9 mV um for nMOS, 2.2 mV um for pMOS) give a trip sigma of 1.12 mV for each 4 um2 inverter, and the difference of two trip points referred to vD through the network's factor of two gives 3.17 mV, which matches the 3.12 mV of the pair alone. The 3.66 mV of the first cut is 15 % above that, within the spread of a sigma taken from 30 samples. The delay skew of the later stages and the second inverter's trip offset together stay under 0.3 mV. Both groups carry the same systematic offset of about -0.3 mV.

Each gf_inv_in device is now two equal fingers, drawn as separate instances so that the pair can be placed ABBA with dummies. Two fingers of the old size (nMOS 2 x 0.4/10, pMOS 2 x 1/4) double the gate area, so the expected sigma falls to 2.24 mV, and the 30 samples gave 2.92 mV with the second inverter of the delay entry below. One sample sits at -8.4 mV. The fingers were then widened to nMOS 2 x 0.5/10 and pMOS 2 x 1.25/4 (10 um2 for each device type), which gives an expected 2.0 mV, and the same seeds gave 2.52 mV. Meeting the 2 mV stretch goal on these seeds needs about 16 um2 a device type, and it was not taken, because C_in and tau_x grow in proportion and the unloaded margin is already set by C_cmp at its floor. C_in is now 353 fF at tt (120 fF in the first cut), and each input inverter draws about 2.4 uA at its trip point, over the plan's 2 uA. The power at tt is 7.0 uW.

## Full-scale ripple from driver channel charge

At fast_hot and VDD/2 - 250 mV the first cut gave 2.82 mV. Its `ripple` waveform shows that the limit cycle there splits its two pulses 45:55 (0.45 us and 0.53 us between xp crossings), not 30:70, and the droop between pulses is about 1.3 mV under a 134 nA network load. The rest is a spike of +1.7 mV about 30 ns long at each pull-down pulse, which is the gate charge of the six long-channel drivers coupled into `out` when `dn` rises.

For a given total current, the driver channel area grows with the square of the unit count, because every unit sits at the 0.15 um minimum width. The unit now carries twice the current with half the channel length (pMOS 0.15/3.75, nMOS three 0.15/5 in series, each degeneration 8.5 um of rhigh, about 25 kOhm), and the output stage uses two units and the CM extractor one. The driver gate area in the output stage falls from 34 um2 to 5.6 um2. With three output units and one CM unit, fast_hot gave 1.84 mV, and with the two units and the C_cmp of the next entry it gave 1.43 mV at tt, 1.49 mV at slow_cold and 1.43 mV at fast_hot.

## Phase margin after the larger input pair

The larger C_in raised tau_x from 0.28 us to 0.51 us at tt with the first pair of fingers, so the margin with the load disconnected fell. With three of the new units in the output stage, `loop_unloaded` at tt gave 53.4 deg (GBW 201 kHz). Two units gave 63.0 deg at tt and about 61 deg at fast_hot, where the bench also failed its 5 % amplitude check. C_cmp then sets Gm through the slope of `xp`, because V_eff grows with I_cm / C_cmp. With C_out at four units, C_cmp of 3.6 pF gave 65.3 to 68.2 deg.

The ripple then had margin, so C_out went from four to three 80 um x 80 um units (28.8 pF, 19,200 um2, now drawn as four units, see the layout entries), and C_cmp to 2.7 pF to hold the unloaded margin at the smaller load. That gave 64.6 to 68.3 deg. The wider input fingers of the offset entry raised tau_x to 0.60 us and Gm with it, and the unloaded margin at fast_hot fell to 59.9 deg. C_cmp of 2.3 pF gave 63.0 deg, and C_cmp is now 2 pF (36.6 um x 36.6 um), the plan's floor, which gives 65.2 deg.

With these sizes the full-scale ripple is 1.58 to 1.66 mV, under the 2 mV aimed at, and the two-level loop gain is 34.6 dB at fast_hot, above the 33 dB kept in the plan. A further step to two C_out units would need C_cmp well under the 2 pF floor, or fewer output units, and would take the ripple near 2 mV.

## Chain delay over 100 ns

The `delay` bench steps `xp` by 5 mV through R/2, so the overdrive at the first inverter grows at the slope set by tau_x, and the first inverter's output slews at gm / C_s1 into the second inverter's gate. Shortening t_d therefore needs more current in gf_inv_in or less capacitance on its output. Each attempt below was run on the `delay` bench with the other sizes of that step.

| attempt | tt (ns) | slow_cold (ns) | result |
|---|---|---|---|
| first cut | 200 | 268 | missed |
| gf_inv_in with two fingers a device | 129 | | missed, the extra current is offset by the larger tau_x |
| and gf_inv2 pMOS 0.5/1 | 100 | 148 | missed at slow_cold |
| gf_inv_in with W/L 0.125 (nMOS 2 x 0.5/8, pMOS 2 x 1.25/3.2), with the decoder change below | 65 | 98.8 | met, with 2.9 uA of crowbar in each input inverter and 8.6 uW at tt |
| gf_inv2 at 0.3/0.6 for both devices, gf_inv_in back to 2 x 0.4/10 and 2 x 1/4 | 61 | 94 | met, 6.1 uW at tt |
| gf_inv_in widened to 2 x 0.5/10 and 2 x 1.25/4 for the offset | 54 | 82 | met, kept (35 ns at fast_hot) |

gf_inv2 is below the plan's 0.5 um2 rule, and the plan's other condition holds instead: the first-stage gain is about 90 at tt (s1 moves 0.47 V for 5 mV at the trip point). A wire load on s1 from the layout adds to t_d directly.

## Dead zone at slow_cold

The `cm_loop` bench read 0.41 mV at slow_cold in the first cut and 0.48 mV after the driver change above. The dead zone corresponds to 3 to 4 ns of pulse width at the slope of `xp`. A short pulse through gf_nor2 loses the difference between its rise through the two series pMOS and its fall through one nMOS, and widening that pMOS is what cut the dead zone below.

| attempt | slow_cold (mV) | result |
|---|---|---|
| chain inverters gf_inv at L 0.13 um, so that `p` follows `pb` sooner | 0.47 | missed, the skew between `pb` and `p` is not the cause |
| gf_nor2 series pMOS 2 um wide | 0.42 | missed |
| gf_nor2 series pMOS 4 um wide | 0.29 | met |
| 4 um pMOS with gf_inv at L 0.13 um and gf_inv2 at 0.3/0.6 | 0.19 | met |
| the same with the final gf_inv_in and C_cmp | 0.09 | met, kept |

A 6 um pMOS gave 0.06 mV to 0.15 mV but added about 1 ns to t_d.

## Full-scale drive ratios below 0.85

The pull-up keeps 0.77 of its mid-scale current at VDD/2 + 250 mV at slow_cold, and the pull-down 0.69 at VDD/2 - 250 mV. Both drivers are switched with their gate at the rail, so their overdrive is about 0.6 V at slow_cold while their channel has 0.24 V to 0.5 V across it. The channel is in triode at every output level of the range, and a degeneration of at most 50 mV cannot take it out. Each attempt below was run on the `drive` bench at slow_cold.

| attempt | pull-up ratio | pull-down ratio | result |
|---|---|---|---|
| unit at half the channel length, twice the current (kept for the ripple) | 0.774 | 0.693 | missed, the triode ratio does not depend on W/L |
| degeneration at the 50 mV budget (13 um rhigh, pMOS 0.15/3.5, nMOS three 0.15/4.7) | 0.772 | 0.693 | missed, the channel still sets the current |
| short channels near velocity saturation (0.15/0.5) with the current set by 180 um and 190 um of rhigh, several hundred millivolts across each | 0.666 | 0.611 | missed and worse, the resistor now sets a current that follows VDD - out |

Meeting 0.85 needs a driver gate that turns on to a level one threshold from its source rather than to the rail, for example from a diode-connected replica inside gf_tristate. That is a change of topology and was not made, because the layout is drawn from the present netlists. The follow error (at most 6.4 mV against 20 mV) and the loop gain rows are met with the present ratios.

## Loop bench stop time

At the final sizes the `loop` bench at tt stopped with "point_0.7: the run stopped at 0.000100335 s of 0.000100335 s". The deck wrote the stop time with six digits, which fell short of the requested time by more than the end check in `benches/ngspice_run.py` allows. The stop time is now written with nine digits.

## Timestep too small in the CM-loop bench

The `cm_loop` staircase stopped with "timestep too small" twice: at slow_cold on intermediate sizes (node `inn`, 52 us), and at tt on the final sizes (node `xblk.xnet.a1`, 24 us). Its step ceiling was 20 ns. The staircase now steps at most 10 ns, as the follower benches do, and the final sizes then complete at all three corners in about 1 min each. The dead zone at slow_cold moved from 0.091 mV to 0.098 mV with the finer step.

## Figures of the final sizes

Every figure below is from the schematic, from `signoff sim` runs in `build/signoff/design_final` (the CM-loop figures in `build/signoff/design_final_cm_loop`, the offset in `build/signoff/design_final_offset`).

| row or figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| follow error (mV) | 5.37 | 4.93 | 6.94 |
| DC loop gain, two-level (dB) | 35.8 | 36.0 | 34.6 |
| GBW (kHz) | 72.6 | 51.5 | 102 |
| phase margin (deg) | 75.2 | 76.8 | 75.3 |
| phase margin, load disconnected (deg) | 66.0 | 69.2 | 65.2 |
| ripple at VDD/2 (mVpp) | 0.18 | 0.21 | 0.05 |
| ripple at VDD/2 +- 250 mV (mVpp) | 1.58 | 1.66 | 1.58 |
| power (uW) | 6.99 | 2.85 | 17.3 |
| start-up settling (us) | 12.2 | 17.7 | 8.6 |
| t_d for 5 mV (ns) | 53.8 | 82.5 | 35.1 |
| I_up at VDD/2 + 250 mV over VDD/2 | 0.75 | 0.77 | 0.74 |
| I_dn at VDD/2 - 250 mV over VDD/2 | 0.70 | 0.69 | 0.71 |
| C_in at `xp` (fF) | 353 | 324 | 400 |
| tau_x (us) | 0.60 | 0.74 | 0.45 |
| limit-cycle period T (us) | 1.03 | 1.40 | 0.72 |
| Gm (uS) | 22.7 | 17.0 | 30.0 |
| dead zone (mV) | -0.01 | 0.10 | -0.04 |
| I_cm (uA) | 1.28 | 0.89 | 1.46 |

The offset sigma over the 30 fixed-seed samples at tt is 2.52 mV.


## C_out units over the MIM area limit

An 80 um x 80 um cap_cmim has 6,400 um2 of plate, over the PDK's limit of 5,625 um2 for one MIM (MIM.g), so the layout's first C_out failed DRC. The schematic now holds C_out as four 69.28 um x 69.28 um units with the same 19,200 um2 in all, and the layout cuts it into four columns of the block's height. LVS compares the total plate area of parallel MIM devices, so the columns need not match the schematic's units one for one.

## Layout faults met while drawing

Each item below was found by the kit's DRC deck or by LVS through `signoff run signoff/gf_buffer.toml --only drc,lvs`, and the fix is in `layout/gf_buffer.tcl`.

| fault | cause | fix |
|---|---|---|
| every device drawn at the origin | the kit's draw procedures reset the box to 0,0 | each parameter set is drawn once into a cell of its own, probed there and placed as an instance, and the block is flattened at the end |
| M1.b, 256 errors | with the kit's default gate-to-contact distance of 0.22 um, the gate contact's Metal1 on short devices came 0.15 um from the diffusion contact | the distance is set to 0.3 um |
| M1.d | a contact with only a via on it was under the Metal1 minimum area | its pad is widened away from the gate |
| floating dummy terminals | the Metal1 sheet of a dummy reached only its gate | the sheet covers the whole device |
| NW.e | the N-well tap strip had 0.2 um of well enclosure | the strip is inset to 0.4 um |
| MIM.b and TM1.b | TopMetal1 needs 1.64 um between plates | plates of one net share one TopMetal1 sheet, with 1.3 um between nets |
| M2.b and M3.b notches | two via pads of one net 0.6 um apart left a 0.185 um notch | the pads are merged, and the nMOS and pMOS of a column share one gate via |
| LVS short of `out` and `cmp` | an `out` island's Metal4 line crossed the `cmp` bus | `out` islands sit only right of the `out` bus line |
| LVS short of `xp` and `xn` | their Metal2 drops crossed each other's tracks | the bus order is `xn`, `cmp`, `xp` |
| LVS open at a degeneration resistor | the rails of a narrow row did not reach the resistor of a wider one | every rail runs to the common right edge |
| power 9.2 uW against 4.8 uW on the schematic | `xn` ran beside `cm_up` with 3.7 fF, a one-sided kick at every CM pulse | `xp` and `xn` run between `vss` shields, and the extracted power then matched within 3 % |
| p and pb loaded 19 fF against 9 fF on n and nb | the decoders sat beside chain N | the decoder row is centred under the pair's axis |
| s1 loaded with 12 fF | the L = 10 um fingers lay flat, so the pair was 71 um wide | the fingers stand upright, the pair is about 15 um wide and s1 carries 7.5 fF |

## Timestep too small on the extracted netlist

The first runs of the follower on the extracted netlist stopped with "Timestep too small ... trouble with node inp" in 4 of the first 50 offset samples at tt and in one loop pass at slow_cold, 25 to 120 us into the run. The schematic never stopped this way. `inp` carries only the rhigh terminal capacitance and about 0.6 fF of wiring behind the 10 kOhm source, and Magic adds couplings of a few aF from it to `cmp` and to the rhigh bodies.

Each remedy below was tried on the offset deck of one extracted netlist over 36 fixed seeds (101 to 136) at tt, run by hand outside the sign-off flow.

| remedy | runs stopped |
|---|---|
| none, 5 ns step ceiling | 4 of the first 50 sign-off samples |
| `abstol=1e-13` in the sign-off options | 8 of the first 73 sign-off samples, other seeds than before |
| rhigh next to `inp` written with `inp` as its first terminal | 6 of 36 |
| couplings under 10 aF or under 0.1 fF left out | 1 of 36 |
| `method=trap` | 1 of 36 |
| 2 ns step ceiling | 0 of 36 |

The ripple deck, which always ran with a 2 ns step, never stopped. Every follower deck and command bench now runs with a 2 ns step ceiling, which costs about 20 % more CPU time, and the sign-off options stay at `method=gear reltol=1e-4`.

## Loop gain and full-scale ripple at the hot, fast-resistor crossing

`make crossings` on the extracted follower gave 29.8 dB of two-level loop gain and 3.73 mV of full-scale ripple at ss, 1.08 V, 70 C with rhigh and MIM at bcs, against 30 dB and 3 mV. At ss, 1.08 V, 0 C with bcs it gave 31.5 dB and 2.78 mV, and every other crossing met both with margin. This is the corner that the plan named as binding for the loop gain. R falls to about 0.68 of typical there, so A0 (about Gm R) drops, and the network's load current on `out` at full scale, 250 mV / (2R), grows by the same factor and deepens the droop between pulses. It was not mended in this release, and the case stays on the pending list with its figures. A larger R with the margin taken back through C_cmp, or a larger C_out with the drive raised in step, are the two directions to try first.

## Wide Metal1 spacing found by the kit-rule script

The project's own check of the wide-metal rules (`make kit-rules`, `layout/kit_rules.py`) found five Metal1 violations of the 0.22 um space beside a line wider than 0.3 um on the buffer that the kit's DRC deck had passed. Two 0.6 um vss rails, one at the top of the tri-state row and one at the bottom of the decoder row, stood 0.2 um apart over an 81.6 um run. The four decoder pMOS (4 um wide) had their source and drain pads widened by 0.25 um for the metal1 minimum area, which made them 0.53 um wide and left 0.21 um across the 0.13 um gate over a 3.9 um run. The kit's deck checks each line against its own wide part, so two facing wide lines hide each other. The rows now stand 0.3 um apart, and a pad is only widened where its own area is below the minimum. The buffer is clean in both the kit's deck and the project's check after the change, with the same cell outline.

## Averaged model fitted on the drawn buffer

The `model` bench fits the Verilog-A model from runs of the extracted buffer at the corner that it runs at, and nothing is carried between corners. R comes from the DC current through the four legs in series with the supply off, and the capacitance at `out` from an AC run at 1 MHz with the supply off. C_cmp is the MIM device on `cmp` in the netlist, simulated alone. The drive currents come from `out` held at seven levels (the model's five and the two full-scale ends) while a vD of 400 mV holds one state, and the trip point from a slow common-mode ramp in that state. The CM-loop run holds `out` at VDD/2 and steps vD through 0, 2, 5, 10 and 20 mV of each sign, and gives T, the slope of `xp`, Gm of each branch, the dead zone and the delay from the node crossing to the drive-current edge. V_eff of each branch is set so that the model's Gm equals the measured branch slope at VDD/2, and the node capacitance follows from the limit-cycle condition atan(w tau_x) + w t_d = 90 deg.

The first run fitted each branch over 2 to 20 mV. The pulses grow a little faster than vD at 20 mV, so the fit tilted and read a dead zone of 0.47 mV at tt and 0.61 mV at slow_cold, against 0.1 mV from the same run fitted over 2 to 10 mV. The branches are now fitted over 2 to 10 mV, as the block bench does, and the 20 mV levels serve the pulse edges alone.

In the first corner runs (before the Metal1 change above, `signoff sim signoff/follower.toml model`), THD was 0.102 %, 0.091 % and 0.141 % and the GBW error 0.28 %, 0.68 % and 1.53 % at tt, slow_cold and fast_hot. The model's phase margin reads 67 deg at tt against 75.6 deg for the transistors, because tau_x from the limit-cycle condition (0.68 us) plus the all-pass (T/4 + t_d, 0.33 us) is more delay than the transistors show. No row judges the model's phase margin.

## Degeneration slip not seen by the model

The planted slip of the plan, both degeneration resistors of gf_tristate drawn ten times too long (85 um), cut the drive current at VDD/2 from 2.62 uA to 1.49 uA at tt. The CM extractor is built from the same unit, so its current fell by the same factor, the limit cycle slowed and flattened with it, and Gm, which is set by the ratio of the two currents, went from 21.6 uS to about 19 uS. THD of the model went from 0.102 % to 0.114 % in that first run. In the CI run of commit f0fa5be it reads 0.129 %, 0.122 % and 0.173 % at tt, slow_cold and fast_hot under the slip, against 0.128 %, 0.121 % and 0.181 % without it, far inside the 1 % limit. The fault stays in the configuration as a listed miss.

Two other slips were tried for a fault that the model's rows catch. Every rhigh segment of the network at a tenth of its length (16.916 um) made the layout script reshape the network block, and LVS then found `vdd` shorted to `vss`, so it tests the layout script rather than the circuit and was dropped. The three pull-down nMOS of gf_tristate at 50 um instead of 5 um, in the schematic and the layout, keep LVS clean and cut the pull-down current to 0.28 uA against 2.62 uA for the pull-up. This is the fault `pull_down_length`, which thd must catch. In the CI run of commit f0fa5be it gives 4.36 %, 3.11 % and 8.98 % at tt, slow_cold and fast_hot, and the model's GBW error under it is 7.8 %, 12.4 % and 6.5 %.

## Pulse edges of a lopsided limit cycle

Under the pull-down slip the CM loop discharges `cmp` nine times more slowly than it charges it, and the limit cycle period grows to 2.7 us. The model bench first failed in two places. The CM-loop staircase held each level for 13.5 us and asked for five whole cycles, so it found three. The pulse delays were then taken from the passes of `xp` and `xn` through their cycle mean, which is 13 mV above the trip point in so lopsided a cycle, so the drive pulses started before the node passed that level. Each level is now held for 18 us and needs three whole cycles, and the trip point is taken from the slow common-mode ramp with the state held, where the pull-up lets go. At tt on the drawn buffer the ramp gives 0.5748 V against a cycle mean of 0.5750 V.

## Model tones under the pull-down fault

The first clean-clone CI run with the model bench (commit 479b504) met every row that is not on the pending list, but the `pull_down_length` fault stopped the model bench at tt and slow_cold before it printed THD. The model's source was scaled once so that its |vD| met the transistors', and under the lopsided drive |vD| bends with the amplitude, so it still missed by 2.5 % and 4.7 %. A bench that stops is no catch, so the fault counted as missed. The source is now scaled up to five times until |vD| is within 2 %. A run of the fault on its own then stopped at slow_cold one step later, because the model's |L| stayed below 1 at all three of the transistors' tones, so no crossing was bracketed. Where that happens the bench now adds tones at 0.7 or 1.4 times the outermost one, at that tone's |vD|, up to four of them, so that a model far from the transistors still gets a GBW and an error figure.

## Attempts at the hot, fast-resistor crossing

Three attempts at the crossing ss, 1.08 V, 70 C with rhigh and MIM at bcs were run in a separate tree, each first on the hand-written levels and then on its own drawn and extracted layout. The figures below are the crossing's two-level loop gain and full-scale ripple on the extracted layout, against 29.8 dB and 3.73 mV for the buffer on main.

| attempt | change | loop gain (dB) | full-scale ripple (mV) |
|---|---|---|---|
| 1 | two CM units and C_cmp 5 pF, so that the limit cycle keeps an even split at full swing against the network's current into `cmp`; C_out 36 pF in five plates | 29.85 | 2.43 |
| 2 | attempt 1 with each rhigh segment 203 um instead of 169.16 um, R up by 20 % | 30.42 | 2.29 |
| 3 | three output units, two CM units, C_cmp 3 pF and C_out 38.4 pF in five plates, R unchanged | 30.68 | 2.20 |

The first attempt shows that the full-scale ripple at this corner came from the CM loop losing its even split, not from the droop alone. Attempt 3 meets both rows at all seven crossings on its extracted layout, with the lowest loop gain 30.68 dB and the lowest phase margin 68.7 deg (ff, 1.32 V, 0 C, wcs), and at tt, slow_cold and fast_hot it gives 35.6 to 36.1 dB, 43.5 to 89.6 kHz, at least 76.7 deg loaded and 69.5 deg unloaded. Its cell is 157.4 um x 183.0 um (28,800 um2), inside the 0.03 mm2 budget. On its extracted layout the offset sigma over 30 samples is 2.50 mV and the `swapped_decoder` fault is still caught (550 mV). Attempt 2 raised R above the 2 to 3 MOhm budget and lengthened the limit cycle so far that the `cm_loop` block bench found only four whole cycles at slow_cold, so it was not carried further. The margins of attempt 3 (69.5 deg unloaded at fast_hot) leave room for C_cmp near 3.5 pF, which should add about 1.6 dB at the crossing, but that was not run. It was not taken into the buffer in this release, because it changes the drawn buffer and with it every figure, the model's fit and the datasheet, and that needs its own full run. The crossing stays on the pending list with these figures.

## Design point for the crossings

The buffer of the previous release missed two rows at ss, 1.08 V, 70 C with rhigh and MIM at bcs (29.8 dB of two-level loop gain and 3.73 mV of full-scale ripple), and the margin with the load disconnected read 58.7 deg at ff, 1.32 V, 0 C with rhigh and MIM at wcs. The two crossings pull against each other. R is lowest at the first, so A0 (about Gm R) is lowest there, and R and with it tau_x are highest at the second, where Gm is also highest. C_cmp moves both together, because Gm grows with C_cmp through the slope of `xp`. The input pair's gate area moves only the second, because it sets C_in and so tau_x, while Gm depends mainly on C_cmp, the unit ratio and the chain delay.

Each candidate was drawn and extracted in a separate tree and run with `dc_gain` and `ripple` at the first crossing and `loop_unloaded` at the second. All of them have three output units, two CM units and C_out of 38.4 pF in five plates. Attempt 3 of the previous release is candidate A.

| candidate | C_cmp (pF) | input pair gate area | loop gain (dB) | full-scale ripple (mV) | PM unloaded (deg) | area (um2) |
|---|---|---|---|---|---|---|
| A | 3.0 | 10 um2 a device type | 30.68 | 2.19 | 61.2 | 28,800 |
| B | 3.5 | 10 um2 | 31.47 | 2.27 | 59.7 | 29,141 |
| C | 3.5 | 7 um2 | 31.62 | 1.98 | 65.6 | 29,141 |
| D | 4.0 | 7 um2 | 32.36 | 2.05 | 63.9 | 29,482 |
| E | 4.0 | 6 um2 | 32.46 | 1.94 | 66.0 | 29,482 |
| F | 3.75 | 7 um2 | 32.00 | 2.02 | 64.7 | 29,312 |

Candidate F is taken. Its input fingers are nMOS 2 x 0.42/8.4 and pMOS 2 x 1.05/3.35, which keeps the W/L and so the trip point and the crowbar current of the 10 um2 pair, and the offset sigma should grow by the square root of the area ratio, from 2.25 mV to about 2.7 mV over 300 samples. Candidate D, with the same pair, gave 3.02 mV over CI's 30 seeds at tt. The narrower nMOS fingers left their drain pads at 0.084 um2, under the Metal1 minimum area, because the layout script estimated the pad of a turned device from the contact as probed, which already spans the pad's width. The estimate for a turned device now adds the metal only along the gate, and the pads are widened.

## Loop tone runs

CI spent most of its CPU time in the transient tones of the `loop`, `loop_unloaded` and `model` benches, because each tone was its own ngspice run that repeated the 10 us supply ramp and the 30 us settle at the 2 ns step ceiling. After the first pass, the three tones about the crossing and the half-amplitude tone now play back to back in one transient, switched at a rising zero crossing of the sine, each with its own settle period and three measured periods. The model bench's drive run also waits 6 us instead of 20 us before its held levels, because the held current settles within 0.4 us of the ramp, while the 20 us before the trip ramp stays because `xn` is still creeping there. On the buffer of the previous release, GBW moved by at most 0.1 % and the phase margin by at most 0.15 deg at tt and slow_cold, and five runs of `loop`, `loop_unloaded` and `model` took 1,537 s of CPU against 1,769 s, 13 % less. The saving is smaller than the 21 % cut in simulated time, because the first pass is unchanged. The 30 us settle and the 18 us hold of each CM-loop level were kept, because the start-up at slow_cold takes about 25 us from time zero and a 15 us hold moves the dead zone by 3 %.

## Chain delay on the drawn buffer

The `delay` bench now runs the extracted buffer. A stiff source holds `cmp` at the drawn chain's own trip point, which the bench measures first with a coarse and a fine ramp of `xp`, while `xn` is held 20 mV below it. `inp` then steps `xp` by 5 mV either side of the trip point through R/2, and the delay is timed to the pull-up gate `xout_xu1_upb` of the first output unit, which the layout script labels. The first version ramped `xp` and `xn` together, as the block bench had, and chain n then toggled with a period of about 12 ns near its trip point at slow_cold and fast_hot, a coupling that the layout adds, so the ramp now moves `xp` alone.

On the buffer of the previous release (10 um2 pair) it read 76.1, 121.8 and 45.6 ns at tt, slow_cold and fast_hot, against 53.8, 82.5 and 35.1 ns on the hand-written levels, so it misses the 100 ns budget at slow_cold. With the extracted net loads put into the schematic bench, the schematic gave 75.0 ns at tt and 118.7 ns at slow_cold, and raising only `s1` and `s2` to their extracted 7.6 fF and 3.8 fF (2 fF estimated) already gave 116.2 ns, while `xp` and `xn` at their extracted values gave 83.2 ns. Almost all of the delay lies before `p`. On the buffer with the 7 um2 pair, `make bench BENCH=delay` gave 70.8 ns at tt and 115.1 ns at slow_cold. No sizing change has been tried for it yet. The levers are a shorter `s1` route across the ABBA pair and more current in the first stage, which costs power and moves the trip point. The row stays on the pending list with its figures.

## Faults phase held up by the model tones

The faults `pull_down_length` and `degeneration_10x` were judged on `thd`, which holds at every corner, so each reran the whole `model` bench three times. Under the pull-down slip the loop crosses near 24 kHz and the transistor tones run about three times longer, and in the review's CI run of 1862681 its fast_hot run alone took 22 minutes while every other fault had finished. THD of the model needs only the block fit. The `model_fit` bench runs `benches/model.py --fit-only`, which stops after the fit and the model's THD, and the row `thd_typical` judges its `thd_pct` at tt against the same 1 % limit. Both faults now fail on that row. `thd` and `model_gbw_agreement` still hold the full bench at every corner.

With the pull-down slip planted in a copy, `signoff sim signoff/follower.toml model_fit --corner tt` on its extracted buffer gave 3.257 % in 2.5 minutes, against 0.102 % without the slip (`model` bench at tt, 7.3 minutes, of which the fit took 3.5).

## Long degeneration resistors in the layout script

The two degeneration resistors of every gf_tristate unit (`tri_res_l`, rhigh 0.5 um wide) stand above the vdd rail of their row, so a tri-state row is about 15.8 um taller than its resistors are long. The tri-state rows are stacked under the decoder row, above y = 3 um, which leaves 131.95 um for them. With 8.5 um resistors the five units fill two rows of three and two units.

Under the planted fault `degeneration_10x` the resistors are 85 um long, and the two rows needed 201.6 um. The script then pushed the decoder and logic rows up past the top ends of the summing network. The metal2 vdd and vss straps run up to the logic row's vdd rail, so they crossed the metal2 exits of `xp` and `xn` at the network's top, and LVS found `vdd` shorted to `vss`.

The script now fills the tri-state rows with three units each, as before, and when their stack does not fit under the decoder row it refills them with one more unit per row until it does. At 85 um all five units stand in one row, and the cell grows from 160.20 um x 182.97 um to 167.05 um x 182.97 um (30,565 um2 against 29,312 um2). The decoder and logic rows never move for the tri-state rows. If one row of all units does not fit either, which happens above 116 um, the script stops with an error that gives the row's height and the space under the decoder row, for example at 200 um:

    error: the tri-state row of 5 units with 200.00 um degeneration resistors (tri_res_l) is 215.79 um tall, but only 131.95 um lie under the decoder row

A KLayout XOR of the written GDS of the unfaulted buffer before and after the change finds no difference on any of its 28 layers and no moved label. With the fault applied on top of the change, the buffer passes DRC and LVS, and the `model` bench was run on its extracted layout at tt and slow_cold, next to the same runs without the fault.

| figure (model bench, extracted) | tt | tt, fault | slow_cold | slow_cold, fault |
|---|---|---|---|---|
| thd (%) | 0.102 | 0.1008 | 0.09833 | 0.1026 |
| model GBW agreement (%) | 2.747 | 2.948 | 2.331 | 2.356 |
| pull-up current at VDD/2 (uA) | 3.932 | 2.232 | 2.665 | 1.433 |
| pull-down current at VDD/2 (uA) | 3.831 | 2.292 | 2.854 | 1.591 |
| Gm (uS) | 26.84 | 23.73 | 20.02 | 18.16 |
| limit cycle period (us) | 1.023 | 1.124 | 1.405 | 1.557 |
| dead zone (mV) | 0.066 | 0.289 | 0.059 | 0.271 |
| pull-up full-scale ratio | 0.7524 | 0.7337 | 0.7738 | 0.7513 |
| pull-down full-scale ratio | 0.6966 | 0.6853 | 0.6936 | 0.6763 |

The drive currents fall by about 43 %, but Gm only by 12 %, because the CM extractor is built from the same unit and its current falls with them. THD stays far inside the 1 % limit, so the fault remains a listed miss. Note that the dead zone grows fourfold under the fault and reaches 0.271 mV at slow_cold, close to its 0.3 mV limit but inside it. The fault was not run at fast_hot.

## Bench windows after the start-up figures

The transients of `offset`, `startup`, `follow`, `dc_gain` and `ripple` were set before the start-up was known, and most of each level was spent on a settled output. On the extracted buffer, `out` settles 6.6 us (fast_hot) to 13.7 us (slow_cold) after the 10 us supply ramp, and the limit cycle at VDD/2 runs with a period near 1.1 us at tt and 1.6 us at slow_cold. Each level is now measured over its last 10 us, which holds 6 to 10 whole limit cycles, and each level is shorter.

The level lengths come from the waveforms of the runs before the cut. A 10 us window was slid along each level, and the earliest window end was found after which every figure of that level stays within 2 % of its old value (0.1 dB for the loop gain) at tt and slow_cold. slow_cold binds everywhere. Every level ends at least 5 us after that point, as shown below (times after the end of the supply ramp for the first level and after the end of the 1 us edge for the others).

| bench | level | earliest end at slow_cold (us) | end taken (us) | margin (us) |
|---|---|---|---|---|
| offset | VDD/2 | 34.5 (worst of 3 seeds) | 40 | 5.5 |
| follow | mid | 32.5 | 40 | 7.5 |
| follow | high | 22.5 | 35 | 12.5 |
| follow | low | 28.0 | 40 | 12 |
| dc_gain | low | 38.5 | 50 | 11.5 |
| dc_gain | high | 23.5 | 35 | 11.5 |
| ripple | mid | 36.5 | 42 | 5.5 |
| ripple | high | 27.0 | 35 | 8 |
| ripple | low | 35.5 | 42 | 6.5 |

Note that the low level of `dc_gain` cannot be cut as far as the others. At slow_cold, vD there still creeps by about 30 uV between 45 us and 70 us, and that alone moves the two-level gain by 0.1 dB.

The `startup` bench now stops at 60 us and takes its final value from 50 to 60 us. It fails unless the average of `out` over 40 to 50 us agrees with the final value within 0.5 mV (a tenth of the band) and the settling ends at least 10 us before that earlier window, which is 30 us after the ramp. At slow_cold the two windows agree within 1 uV and the settling ends 16 us before that limit. A start-up with a slow tail, roughly an exponential time constant above 8 us, makes the bench fail, and you then lengthen the run rather than read the figure. As before, the bench also fails when `out` ends outside the band.

### Figures before and after

Each figure below was run with `signoff sim` on the extracted buffer, in the run folders `build/signoff/BENCH_CORNER_before` (main at 1862681) and `build/signoff/BENCH_CORNER_after` (the cut decks). `offset` ran with `--samples 3`, which gives the same three seeds both times. The CPU seconds are user time of ngspice alone on the deck of each run, with the decks before and after run side by side on the shared machine, so that both see the same load. `offset` gives the seconds of one sample.

| bench | stop (us) | figure | tt | slow_cold | CPU s at tt | CPU s at slow_cold |
|---|---|---|---|---|---|---|
| offset | 60 / 50 | offset_mv, seeds 1, 2, 3 | 4.991, 1.194, 1.864 / 4.991, 1.194, 1.864 | 4.040, 0.5441, 0.7488 / 4.041, 0.5441, 0.7492 | 47.5 / 37.8 | 41.5 / 33.7 |
| startup | 100 / 60 | settle_us | 10.35 / 10.35 | 13.74 / 13.74 | 77.3 / 46.0 | 71.6 / 44.3 |
| follow | 190 / 127 | error_mv | 4.844 / 4.845 | 4.412 / 4.417 | 189.1 / 115.6 | 128.5 / 86.9 |
| follow | | error_mid_mv | -0.4664 / -0.4664 | -0.6949 / -0.6943 | | |
| follow | | error_high_mv | -4.743 / -4.743 | -4.291 / -4.289 | | |
| follow | | a0_full_db | 35.943 / 35.943 | 36.474 / 36.471 | | |
| dc_gain | 130 / 96 | loop_gain_db | 36.810 / 36.809 | 37.086 / 37.090 | 113.0 / 91.2 | 114.8 / 97.5 |
| ripple | 150 / 131 | ripple_mvpp | 0.6048 / 0.6046 | 0.4358 / 0.4356 | 142.8 / 123.0 | 119.9 / 97.6 |
| ripple | | ripple_high_mvpp | 1.291 / 1.291 | 1.293 / 1.293 | | |
| ripple | | ripple_low_mvpp | 1.310 / 1.310 | 1.110 / 1.100 | | |
| ripple | | ripple_full_scale_mvpp | 1.310 / 1.310 | 1.293 / 1.293 | | |

The largest move is the low-level ripple at slow_cold, 0.9 % lower, because the 10 us window sees less of the slow creep that follows the 500 mV step. The startup run at fast_hot after the cut (`build/signoff/startup_fast_hot_after`) gives 6.558 us. The seconds in the run folders' file times are less useful here, because the load from other runs on the machine moved them by up to 40 %.

`dc_gain` and `ripple` also run in the crossings configuration at ss_hot_res_bcs. Before and after the cut (`build/signoff/dc_gain_ss_hot_res_bcs_before`, `_after`, and the same for `ripple`) they give:

| figure | before | after |
|---|---|---|
| loop_gain_db | 31.980 | 31.981 |
| ripple_mvpp | 0.3025 | 0.3025 |
| ripple_high_mvpp | 2.023 | 2.022 |
| ripple_low_mvpp | 1.528 | 1.515 |
| ripple_full_scale_mvpp | 2.023 | 2.022 |

fast_hot was not run before and after for `offset`, `follow`, `dc_gain` and `ripple`, and the whole CI was not run. Scaled by the CPU ratios above, the CI figures for one run of each bench (offset at 30 samples at tt) drop by about 12 CPU minutes, which is an estimate and not a measurement.

On the buffer of the previous release (10 um2 pair) it read 76.1, 121.8 and 45.6 ns at tt, slow_cold and fast_hot, against 53.8, 82.5 and 35.1 ns on the hand-written levels, so it misses the 100 ns budget at slow_cold. With the extracted net loads put into the schematic bench, the schematic gave 75.0 ns at tt and 118.7 ns at slow_cold, and raising only `s1` and `s2` to their extracted 7.6 fF and 3.8 fF (2 fF estimated) already gave 116.2 ns, while `xp` and `xn` at their extracted values gave 83.2 ns. Almost all of the delay lies before `p`. On the buffer with the 7 um2 pair, `make bench BENCH=delay` gave 70.8 ns at tt and 115.1 ns at slow_cold. The entry below describes how it was met.

## Chain delay attempts

Almost all of the chain delay lies before `p`, in the slew of `s1` while the overdrive at the first inverter grows. The load on `s1` is the drawn wire, the drains of the input pair and the gate of gf_inv2 with its Miller capacitance. Every finger column of the pair and the gf_inv2 column join an nMOS and a pMOS across the logic row's track gap, so the gap height sets most of the wire on `s1` and `s2`. The attempts below were taken in the order of least harm to the rest of the design. Each figure is from `signoff sim signoff/follower.toml delay` on the extracted buffer, and the records are in `doc/attempts`.

| attempt | change | s1 / s2 wire (fF) | tt (ns) | slow_cold (ns) | fast_hot (ns) | result |
|---|---|---|---|---|---|---|
| main | logic row at 1.1 um track pitch, gf_inv2 0.3/0.6 | 7.52 / 3.77 | 70.8 | 115.1 | 41.3 | missed |
| 1 (e666e41) | logic row at the common 0.8 um pitch, gap 8.6 um instead of 11.3 um | 6.89 / 3.26 | 66.7 | 108.2 | 37.3 | missed |
| 2 (0bebcb7) | attempt 1 and gf_inv2 at 0.15/0.3 for both devices | 6.72 / 3.28 | 54.95 | 93.35 | 28.33 | met, kept |

The closer tracks of attempt 1 raise the coupling between `s1p` and `s1n` from 0.80 fF to 0.94 fF, which takes part of the gain of the shorter drops. Attempt 2 keeps the W/L of gf_inv2 at 0.5, so its drive into `s2`, its crowbar current and its trip point stay as before, and cuts its gate area to a quarter. gf_inv2 stays below the plan's 0.5 um2 rule. Its threshold mismatch grows to about 18 mV for the nMOS and 10 mV for the pMOS, which is about 0.2 mV at `xp` behind the first-stage gain of about 90, small beside the pair's 2.86 mV over 300 samples. The narrow, short devices widen their contact pads for the Metal1 area, and the layout script keeps their gate contact 0.35 um from the diffusion instead of 0.3 um, because the widened pads otherwise came 0.17 um from the gate contact's Metal1 (M1.b). The third attempt, more current in gf_inv_in, was not needed and was not made. The input pair is unchanged, so the offset row keeps its figures.

Attempt 2 was checked on its extracted buffer at commit 0bebcb7:

| check | run | tt | slow_cold | limit |
|---|---|---|---|---|
| follow error (mV) | `follow` | 4.57 | 4.28 | at most 20 |
| two-level loop gain (dB) | `dc_gain` | 37.49 | 37.26 | at least 30 |
| GBW (kHz) | `loop` | 76.37 | 53.26 | at least 20 |
| phase margin (deg) | `loop` | 77.02 | 78.6 | at least 60 |
| GBW, load disconnected (kHz) | `loop_unloaded` | 113.5 | 77.4 | at least 20 |
| phase margin, load disconnected (deg) | `loop_unloaded` | 70.66 | 73.27 | at least 60 |
| ripple at VDD/2 (mVpp) | `ripple` | 0.305 | 0.255 | at most 3 |
| full-scale ripple (mVpp) | `ripple` | 1.257 | 1.263 | at most 3 |

At the crossings, `signoff sim signoff/crossings_ci.toml` gives 32.43 dB of two-level loop gain, 0.230 mV of ripple and 1.955 mV of full-scale ripple at ss_hot_res_bcs (31.98 dB and 2.024 mV in the crossing table of the previous design point), and 63.9 deg of phase margin with the load disconnected at ff_cold_res_wcs, with a GBW of 117.1 kHz (64.59 deg before). The shorter t_d speeds up the limit cycle and raises Gm a little, so the GBW at tt grows from 72.0 kHz to 76.4 kHz against the README's CI figures and the margins fall by about 1 deg.

`signoff run signoff/gf_buffer.toml` passes DRC, LVS and its fault, with 8.19 uW of power at tt (8.04 uW in the README's CI figures), and `make kit-rules` passes. The `model` bench on the extracted buffer was run on attempt 2 and, for comparison, on main (commit 1862681) at tt and fast_hot:

| figure | tt, main | tt | slow_cold | fast_hot, main | fast_hot | limit |
|---|---|---|---|---|---|---|
| dead zone (mV) | 0.066 | -0.108 | 0.088 | -0.342 | -0.783 | at most 0.3, slow_cold |
| THD of the model (%) | 0.102 | 0.109 | 0.092 | 0.160 | 0.185 | at most 1 |
| model GBW error (%) | 2.75 | 4.09 | 2.96 | 2.02 | 3.62 | at most 15 |
| pull-up ratio | 0.752 | 0.752 | 0.774 | 0.744 | 0.744 | out of reach |
| pull-down ratio | 0.697 | 0.697 | 0.694 | 0.705 | 0.705 | out of reach |

The dead zone is judged at slow_cold alone, where it stays at 0.088 mV (0.059 mV in the README's CI figures). At tt and fast_hot it moves by -0.17 mV and -0.44 mV towards overlapping pulses. The rise and fall delays of the chain now differ by 5.3 ns at tt (49.7 and 55.0 ns, against 67.9 and 70.8 ns on main), which may be the cause, but this was not run down. The offset, start-up and the benches at fast_hot other than `delay` and `model` were not run on attempt 2.

### Share of the budget for the trim delay

The trim delay of the offset calibration stands between each chain and the output decoder, so its code-0 delay adds to t_d directly. With attempt 2 the chain up to the pull-up gate takes 54.95, 93.35 and 28.33 ns at tt, slow_cold and fast_hot, of which under 1 ns lies after `p` at each corner. The code-0 delay may therefore take at most the slack at each corner:

| corner | t_d (ns) | slack for the code-0 delay (ns) |
|---|---|---|
| tt | 54.95 | 45.0 |
| slow_cold | 93.35 | 6.6 |
| fast_hot | 28.33 | 71.7 |

slow_cold binds, at 6.6 % of the budget. The code-0 delay d = C V_trip / I_unit is also longest there, because the unit current is lowest. The `model` bench on attempt 2 gives 3.93, 2.67 and 4.94 uA of pull-up current for the three output units at tt, slow_cold and fast_hot, and the `delay` bench puts the chain's trip point at 0.576, 0.500 and 0.664 V. If the code-0 delay scales as V_trip / I_unit, it is 1.28 times its tt value at slow_cold and 0.92 times at fast_hot, so it must stay under about 5.2 ns at tt. One unit carries about 0.89 uA at slow_cold, which charges at most about 12 fF to the trip point in 6.6 ns, with the sensing gate's input and the wiring counted and the gate's own delay not. The edges delayed beyond code 0 are not in this budget. With s_x of 0.076 mV/ns at slow_cold (the architecture's figure for the previous design point), the end of a 12 mV range delays one edge by d/2 of about 79 ns, so the chain delay row can only be met at code 0.

## CI time after the faults and windows

With the model faults on `thd_typical`, the windows cut and the three `signoff run` calls side by side, the clean-clone `.ci/run` of commit 9618614 took 1,715 s of wall time and 152 CPU-minutes on this 8-core machine (150.8 user and 1.2 system, from the shell's `time`). The follower run took 1,650 s, of which 1,401 s was the spec phase and 248 s the faults phase. `crossings_ci` took 419 s and `gf_buffer` 123 s beside it. The review's run of 1862681 had taken 2,714 s and 152 CPU-minutes, with a faults phase of 1,315 s.

`make run-times` on that run gives the time from the first to the last file of each run folder:

| bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| offset, 30 samples | 1,695 | | |
| model | 625 | 514 | 788 |
| loop | 487 | 474 | 518 |
| loop_unloaded | 332 | 286 | 381 |
| follow | 233 | 164 | 322 |
| model_fit | 281 | | |
| dc_gain | 175 | 134 | 225 |
| ripple | 162 | 122 | 259 |
| startup | 53 | 51 | 93 |
| delay | 32 | 33 | 29 |
| power | 53 | | |
| fault `degeneration_10x` (model_fit at tt) | 245 | | |
| fault `pull_down_length` (model_fit at tt) | 192 | | |
| fault `swapped_decoder` (follow at tt) | 85 | | |

The wall time meets the specification's 30 minutes. The CPU time does not fall, although the faults phase now takes 523 s of runs against 1,315 s of wall time before. One offset sample took 56 s from its first to its last file in this run, against 38 s of CPU for the same deck run alone on the same machine, so a run under the full load of the three side-by-side configurations takes about half as long again as the same run alone, and the CPU time that `time` counts follows the load. The model runs started about ten minutes into the spec phase, in the order of the locked rows, where `thd` follows the rows of the shorter benches, and the faults phase waited for them. The levers left are the 2 ns step ceiling of every follower deck (about 20 % of each run), fewer loop tones, and one fit shared by `model` and `model_fit` at tt, which the present `signoff` cannot do because benches share no results. The figure stays on the pending list.

## Out-of-reach rows read as errors

The drive-ratio rows listed their three attempts in `out_of_reach` as sentences, and `signoff` reads each entry as the path of a file that records one attempt, so the CI log printed both rows as errors. Each attempt is now a record in `doc/attempts/` (the change, the run and corner, the figure, why it falls short), and the rows list the three paths. The CI run of 9618614 prints both rows as unmet and recorded as out of reach.

## Run times stopped at the faults phase

`make run-times` took every run folder to be PHASE/BENCH/CORNER and stopped at a fault's own folder, which holds its patch, build and verdict files with the bench runs further down. A fault's own folder is now timed as its build, from the patch and build files only, because its verdict is written after its runs, and the runs below it count under the phase faults/FAULT.

## Calibration logic held unknown under d_cosim

In the first ngspice run of `spice/gf_cal.spice` (a scratch deck at tt with a pulse clock, no transistors), the outputs of gf_cal stayed at 0 until the first clock edge at 0.3 us, with `rst_n` low from t = 0. The Icarus shim sets every input of the image to 0 before the Verilog processes start, so a `rst_n` that is low from the start never gives the falling edge that the asynchronous reset waits for. The registers were only cleared because the clock gate is held open during reset, so the first clock edge with `rst_n` low cleared them. With the clock stopped they would have stayed unknown.

The wrapper now holds the `rst_n` seen by the image high for the first nanosecond (a source and a `d_or` inside the subcircuit). The same run then left the reset state at 2.4 ns. The gate stays open during reset as well, so a running clock clears the registers whatever the simulator does at t = 0.

## Calibration request remembered across a run

The first sequence test with `cal` raised during a calibration and held high across its end failed: a second calibration started on the clock edge after `cal_done` rose, so `cal_done` fell again and the gated clock ran on. The flop that arms a request after `cal` is seen low was set during the run and still held when the run ended. It is now cleared throughout a calibration, so a request needs `cal` to be seen low after the run and to rise again. The sequence test then passed with that disturbance and with `trim_load` high during the run.

## $isunknown in Icarus 13

In Icarus 13, `$isunknown` of a concatenation returned 1 for fully known values, and the first reset test reported every check as a failure. The testbench now tests the reduction XOR of the outputs against `x`.

## Sign of the offset search

gf_cal first set the sign bit to the value of `sense` at code 0. By the pulse table of the architecture, a positive code shortens both up pulses by d/2, so it pulls `out` down, and during a decision `out` integrates Gm (V_os - s_x d). A part whose `out` rises at code 0 (`sense` = 1) therefore needs a positive code (`trim6` = 0), and the first gf_cal would have driven every part to the wrong end of the range. The trim bench confirms the direction: a positive code moves `out` down against the source in every run of the schematic. The sign bit now takes the inverse of `sense`, a magnitude bit is kept while `sense` differs from the sign bit, and the sequence test's stand-in for the buffer follows the same polarity.

## Front-end runs with stand-ins

The switch, the sense and the leg copy were first run on their own, with stand-ins for the buffer (the present schematic with the new ports and an offset source in series with the network's `inp` leg) and for gf_cal (PWL controls). The `decision` and `rest` decks and the stand-ins are in `benches/cal` at commit 564121c. They were removed once gf_follower ran with the real gf_buffer and gf_cal, and the `calibrate` bench took their place. The switch and sense leaf runs stay in `benches/cal/front_end.toml`.

## Decision bench blind to an offset at the follower's input

The first sweep of the `decision` bench put the offset source between the 10 kOhm source and `inp`. During a decision `inn` is switched onto `inp`, so that source was common mode to the buffer. The integration step moved only from -2.76 mV to -3.29 mV while the offset went from -1.73 mV to +2.27 mV (`decision` at tt, schematic with the stand-ins). The offset source now sits inside the stand-in buffer, in series with the network's `inp` leg, which is where the trim acts.

## Read-out offset of the sense

With gf_inv2 as the second inverter, `sense` switched 0.88 mV of `out` above the auto-zero point (`sense_dc` at tt), because gf_inv2 trips at about 0.49 V while the copy of gf_inv_in rests at 0.576 V with a gain of 103. A decision whose `out` rose by 0.50 mV read 0.106 V, a 0 (`decision_nocopy` at tt, offset 0). The second inverter is now a gf_inv_in, which trips 8 uV of `out` from the first stage, and the same decision reads 1.10 V. It costs about 2.4 uA of crowbar during decisions and 4 nA of gate leakage at rest, because its nMOS gate sits at VDD while the sense is off.

## Null point at full scale

The leg copy brings the decision's null to within 0.02 mV of the closed-loop offset at the pins at VDD/2 (0.21 mV without it), but not at the full-scale levels. At VDD/2 + 250 mV the null lies 0.93 mV below the closed-loop offset, and at VDD/2 - 250 mV it lies 1.19 mV above it (`decision` at tt, offsets at the pins). The cause is the drive's dependence on the level of `out`. In the closed loop the leg current is sourced at the level of `out`, where the pull-up keeps 0.75 of its mid-scale current and the pull-down 0.70 (`pull_up_full_scale` and `pull_down_full_scale` at tt). In a decision `out` rests at V_T, where the drive is at its mid-scale value. The difference is a gain error of the follower and it changes with the input level, so no single code can null it at both ends. It is not fixed here. A calibration at VDD/2 is not affected. Resting `out` at its closed-loop level during the decision, for example with a sense coupled through a capacitor, would remove it, but the leg copy would then need a new far end.

## Trim delay

The offset trim acts in time at the output decoder's inputs. `gf_trim_delay` holds one delay line for each chain, fed from `p` and `pb` (`n` and `nb`), and gives `pd pbd nd nbd` to the output stage. The CM extractor keeps the undelayed signals. Each line is a selector (`gf_mux2`), a starved stage s1, two `gf_inv`, a second starved stage s2, one `gf_inv`, a second selector and two `gf_inv` for the complement and the output. A starved stage (`gf_starve`) has a 1 um pMOS pull-up and a pull-down through a switch and the stack of `gf_tristate` (three 5 um long nMOS and its rhigh degeneration) with three fingers, so its current is three driver units and tracks I_cm. It delays only the falling edge of its output, on the capacitor bank at that node, and the next gate's trip point ends the delay.

The selectors pick the true input at a positive code and the complement at a negative code (`trim6` high), so s1 always delays the edge that the code's sign names and s2 the other one. Both lines are the same circuit with the same selector setting. Only the banks differ: chain p carries the code on s1 and the half capacitor on s2, chain n the reverse, so that a positive code delays `p` rising and `n` falling and a negative code `n` rising and `p` falling. Each slow node has a full bank of the same plates and switches, with the unused switches held off, so all four edges carry the same load at code 0 and the selectors need no decoding of the code.

| item | value |
|---|---|
| bank plates (cap_cmim, square) | half LSB 1.355 um (2.97 fF), LSB 1.935 um (5.93 fF), eight LSB 5.575 um (47.5 fF) |
| bank, bits 0 to 5 and half | 1, 2, 4 LSB plates, then 1, 2, 4 eight-LSB plates, and one half plate |
| bank switch | sg13_lv_nmos 0.5/0.13 at the bottom plate, one a bit |
| fixed load on each slow node | two LSB plates at first, removed since (Chain delay with the trim delay) |
| bank capacitance | 377 fF, of which 374 fF is the code at +63 or -63 |
| added devices | 98 MOS (88 in the two lines, of which 28 are bank switches, 2 in the sign inverter, 8 in the clock buffer and its dummy), 12 rhigh, 60 cap_cmim, with the inverter added to each line and the fixed plates removed since |
| MIM plate area | 926 um2 (4 banks of 231.5 um2 with the plates of the final sides), without spacing |

`gf_buffer` brings out `cmp` and a calibration clock `clk`, two `gf_inv` from `p`, with the same two inverters on `n` as a dummy load.

### Small codes lost in the stack

With the switch at the top of the stack, the stack's channel sits at `vss` between edges and takes the first charge of every slow edge. In a run of the line alone (tt, no load on the outputs) the first code step came out at a third of the mean step and the half capacitor at a sixth. Two LSB plates fixed on each slow node raise the first step to 0.72 of the mean at tt 1.08 V (trim bench, commit c50bf75), and with the final sizing it is 0.55 of the mean at tt and 0.41 at fast_hot (commit 494a7fd). The step stays above zero, so the transfer is monotonic, but the half step is smaller than half an LSB, so the rounding of the search is not exact near code 0. On the drawn buffer the extracted wiring of each slow node, about 30 fF, does the fixed plates' work, and they were removed to shorten the chain delay (Chain delay with the trim delay).

### Decoding by series switches

Gating each plate by the code bit and the sign in series, to drop the decoder, made the load of the unused banks depend on the code bits, and the series device's channel loads the plate while the code bit is high. In a run of the line alone at tt, code -63 added 7 ns to the edge of the other sign. The selectors replaced it.

### Output selector through an extra inverter

The first selector design fed chain n from `nb` and took its output through one more inverter than chain p. At code 0 in a run of the line alone at tt, `p` fell 0.39 ns later than `n`, which would shift the offset and flip that shift with the sign. Both lines now run the same path and only the banks are swapped.

### Simulation time and the first decoder

The first cut decoded the code into fourteen enables with `gf_nor2` and `gf_inv` (72 devices) and built each bank from 127 unit plates. The trim bench at tt then ran 3.9 s for each microsecond of transient and stopped at 152 us with "timestep too small" at `out`. Nearly all of the time is device evaluation (5.0 s of 5.7 s in a run of the line alone), so the selector design, with 62 devices fewer, and the larger plates were taken.

### Timestep too small in the trim bench

At commit c50bf75 the trim bench at tt (1.2 V) stopped at 26.43 us with "timestep too small" at `xdut.xnet.a3`, while the runs at 1.08 V and 1.32 V completed, and at commit 494a7fd the run at slow_cold stopped at 40.64 us at `xdut.xnet.a2`. The same deck with `rshunt=1e12` stopped at the same point. With the bank and fixed plates written as plain capacitors of the kit's value (area and edge terms, without the 55 mOhm series resistor of the kit's cap_cmim subcircuit), it passed that point. A 1 ns step ceiling also passed it, but doubles the run time.

### Figures

All figures are from `signoff sim` on the schematic (`--schematic`), because the drawn layout did not have the new ports yet when they ran. The trim bench reads the offset (out against the source, over whole limit cycles) at codes -63, 0, +1 with `half` high, +1, +32, +31 and +63, relative to code 0. A positive code moves `out` down against the source at every run below. The runs at commit 494a7fd used a 2 ns step ceiling, the one at e610b4f 1.5 ns.

| run | commit | LSB (mV) | range + (mV) | range - (mV) | smallest step (mV a code) | largest step (mV a code) | first step (mV) | half step (mV) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 494a7fd | 0.2353 | 14.87 | 14.77 | 0.1183 | 0.3351 | 0.1285 | 0.0694 | 4 min 37 s |
| tt, 1.08 V | 494a7fd | 0.2211 | 13.98 | 13.88 | 0.1216 | 0.3068 | 0.1439 | 0.0831 | 4 min 13 s (half of two runs) |
| tt, 1.32 V | 494a7fd | 0.2496 | 15.75 | 15.69 | 0.1178 | 0.3596 | 0.1240 | 0.0651 | 4 min 13 s (half of two runs) |
| fast_hot | 494a7fd | 0.2408 | 15.21 | 15.14 | 0.0909 | 0.3584 | 0.0990 | 0.0455 | 5 min 34 s |
| slow_cold | e610b4f | 0.2430 | 15.50 | 15.12 | 0.1833 | 0.3715 | 0.2774 | 0.1857 | 3 min 55 s |

At tt and fast_hot the smallest step is the first one from code 0 and the largest is the carry from +31 to +32, about 1.4 LSB. At slow_cold the windows hold three limit cycles and the reading at code 0 still moves after the jump from -63, which is the likely reason why its first and half steps read larger than an LSB and half an LSB there. The bench takes more than its 3 CPU-minutes at every corner, because the trim delay more than doubles the devices that ngspice evaluates at each step. The LSB follows s_x, and the schematic's limit cycle is faster than the drawn buffer's. The slope of `xp` at its mean level, read from the code-0 window of these waveforms, is 0.129 mV/ns at tt and 0.165 mV/ns at fast_hot (commit 494a7fd) and 0.082 mV/ns at slow_cold (commit c50bf75), against 0.105, 0.137 and 0.076 mV/ns on the extracted buffer. Scaled by those ratios (0.81, 0.83 and 0.93), the LSB on the drawn buffer would be about 0.19 mV at tt and 0.20 mV at fast_hot, and at tt 1.08 V about 0.18 mV, which is under the 12 mV range. That is an estimate, not a run. The plate sides are the one setting to move once the extracted LSB is measured: the schematic leaves no room above, since tt at 1.32 V reads 0.2496 mV.

The chain delay from the `delay` bench, which now probes the hierarchical nets of a schematic netlist:

| run | tt (ns) | slow_cold (ns) |
|---|---|---|
| main's schematic (commit c003151, the bench change alone) | 26.22 | 42.72 |
| trim delay at code 0 (commit 494a7fd) | 27.90 | 46.30 |
| added | 1.68 | 3.58 |

Ripple at tt:

| run | commit | ripple at VDD/2 (mVpp) | full-scale ripple (mVpp) |
|---|---|---|---|
| `ripple`, main's schematic | 4b113ab | 0.1437 | 1.039 |
| `ripple`, code 0 | e610b4f | 0.1437 | 1.039 |
| a copy of the `ripple` deck with the code tied to +63 | c50bf75 | 0.2733 | 1.286 |
| the same with the code tied to -63 | c50bf75 | 0.3333 | 1.153 |

`follow` at tt, code 0 (commit e610b4f): error 4.059 mV at VDD/2 - 250 mV, -3.821 mV at VDD/2 + 250 mV and -0.302 mV at VDD/2, with 38.13 dB of two-level loop gain from the outer levels.

## Trim delay in the layout

The trim delay, the clock buffer and the new ports are drawn into `gf_buffer` in three rows under the tri-state rows and a strip of plates under the block's bottom edge (see the layout's user guide). LVS matches the schematic of the trim-delay design at commit 4e58edc, and the kit's DRC deck and `make kit-rules` pass. The cell grew from 160.20 um x 182.97 um (29,312 um2) to 160.20 um x 201.16 um (32,226 um2), so the trim delay takes 2,914 um2 of the calibration's 6,000 um2. The rows use the empty floor under the tri-state rows and add no area, and the strip is the whole of it.

### Layout faults met while drawing the trim delay

Each item was found by `signoff run signoff/gf_buffer.toml --only drc,lvs`, and the fix is in `layout/gf_buffer.tcl`.

| fault | cause | fix |
|---|---|---|
| LVS short of `p` and `pb`, M2.b | the nMOS and pMOS of a mux column carry different nets on the contacts at the same x, and both contacts of a mux device carry signals 0.51 um apart, which leaves a 0.19 um gap to a 0.44 um via pad | each mux device stands in its own column, its gate via sits 0.9 um beyond the contact, and a via on such a contact has no pad wider than its 0.3 um cut region |
| MIM.h | the kit's 0.2 um margin leaves a 1.355 um half plate 0.96 um of contact, under the 1.14 um that gives a TopVia1 | plates under 1.54 um take a 0.1 um margin |
| MIM.b and M5.b | the generator rounds 1.935 um and 5.575 um plates up to 1.94 um and 5.58 um, so 0.6 um spaces became 0.595 um | plates of one island keep 0.62 um, islands 0.25 um |
| M5.f | an island over 5 um wide beside the `vss` sheet or another wide island for over 10 um needs 0.6 um | the strip keeps 0.62 um from the sheet, and so do two rows of large plates |
| TM1.b | the small plates' own TopMetal1 pads reached past the group's sheet and left 0.05 um notches | the sheet covers every MIM of its group, and groups keep 0.5 um |
| TV1.d and TM1.a | a tap at the group's edge stood outside its TopMetal1 sheet | the tap stands inside the sheet in the row of small plates |
| LVS short of `lp_a` and `p` | the tap line of `lp_a` and the `p` line shared an x | the axis lines sit at 0.4, 6.0, 6.8 and 7.6 um from the axis, and the script checks every tap against them |
| layout script error | the axis lines at 2.4 um from the axis met a tri-state resistor's drop | the same offsets, and a check against every resistor drop |
| LVS open of 14 switch gates | the tie of their `vss` track stood past the end of the rail | the rail is drawn out to the tie |

The fault patch `swapped_decoder` now swaps `pd` and `pbd` at the decoder in the layout script, and LVS still matches with it applied.

### Slow nodes on the extracted netlist

The extracted trim path is much slower than the schematic's. The `delay` bench gives the time from `p` to `xout_up`:

| run | rise (ns) | fall (ns) | t_d (ns) |
|---|---|---|---|
| schematic, tt (`--schematic`, spice of commit e610b4f) | 1.50 | 2.31 | 27.90 |
| extracted, tt (commit 4cb687a) | 7.38 | 13.21 | 68.80 |
| extracted, slow_cold (commit 4cb687a) | 13.19 | 23.06 | 117.6 |
| extracted, fast_hot (commit 4cb687a) | 5.50 | 9.79 | 38.39 |

At slow_cold the chain delay misses the 100 ns row, against 93.35 ns of the drawn buffer before the trim delay. The extraction at commit 4cb687a puts 30.8 fF of wiring on `lp_a`, 34.3 fF on `lp_b`, 29.8 fF on `ln_a` and 33.1 fF on `ln_b` (all capacitance of the net, couplings included), against the 3 fF estimate of the hand-written levels. On `lp_a`, 13.0 fF of it goes to `vss` (the group's TopMetal1 sheet, the tap line and the tracks under the `vss` sheet of C_out), about 6 fF couples to the node's own bottom plates and so adds to the plates, and 1.7 fF couples to `out` across the TopMetal1 space at the block's edge. Each bottom plate carries 4 to 12 fF more (for example 5.95 fF on bit 0 and 4.06 fF on the half plate of `lp_c`), and at code 0 every plate is in series with its own, so the slow node also sees close to the sum of these. Line p's taps end one row lower than line n's, so they are stretched up to the same length, which adds about 5 fF to line p's slow nodes.

The bottom plates' wiring also makes the small steps smaller than on the schematic, because a bit adds its plate less the series value. By that estimate bit 0 (5.93 fF) adds about 3.5 fF. The trim bench on the extracted netlist (tt at 1.2 V only, `--at vdd=1.2`, commit 4cb687a) still meets its rows, against the schematic's figures at commit 494a7fd:

| run | LSB (mV) | range + (mV) | range - (mV) | smallest step (mV a code) | largest step (mV a code) | first step (mV) | half step (mV) |
|---|---|---|---|---|---|---|---|
| schematic, tt, 1.2 V | 0.2353 | 14.87 | 14.77 | 0.1183 | 0.3351 | 0.1285 | 0.0694 |
| extracted, tt, 1.2 V | 0.2444 | 15.35 | 15.44 | 0.2317 | 1.427 | 0.9005 | 0.7136 |

The LSB is 0.0056 mV under its 0.25 mV row. The first step and the half step read far above an LSB on the extracted netlist, which suggests that the reading at code 0 has not settled after the jump from -63, as at slow_cold on the schematic. That was not looked into. The runs at 1.08 V and 1.32 V and at the other corners were not made. Before line p's taps were stretched (commit 9dbb36d) the same run gave an LSB of 0.243 mV, ranges of 15.44 and 15.19 mV, and first and half steps of 0.8634 and 0.6029 mV.

`follow` and `ripple` at tt on the extracted netlist of commit f51164f (before the stretched taps) meet their rows: the follow error is 4.88 mV at the low level, -4.654 mV at the high level and -0.6981 mV at VDD/2, with 36.01 dB of two-level loop gain, and the ripple is 0.2583 mVpp at VDD/2 and 1.323 mVpp at full scale. The schematic gave 4.059 mV, 38.13 dB, 0.1437 mVpp and 1.039 mVpp (commit e610b4f).

The layout was tightened as far as the floorplan allows: the rows stand next to the strip, the small plates lie nearest the switches, the switches stand under their lines on the lowest tracks, and the slow nodes' rows have 1.2 um track pitch. That took the extracted t_d at tt from 71.78 ns (commit 668927b) to 67.65 ns (commit aa6922d), and the stretched taps then gave 68.80 ns. Meeting 100 ns at slow_cold needs a change to the trim delay's design, for example fewer fixed plates (the layout now gives more than the few fF that they were added for) or more current in the starved stages. Both were tried later (Chain delay with the trim delay).

## Trim plates and windows on the extracted buffer

The first trim runs on the drawn buffer (trim bench, extracted, plates of 1.935 um and 5.575 um) read an LSB of 0.2577 mV at slow_cold and 0.2555 mV at tt and 1.32 V, over the 0.25 mV row, and 0.246 mV at fast_hot. The LSB and eight-LSB plates are now 1.88 um and 5.41 um (5.60 fF and 44.8 fF with the kit's edge term, a ratio of 7.99), about 5.5 % less capacitance. The half plate stays at 1.355 um, because at 1.31 um it lost its TopVia1 (MIM.h) and LVS found the plate open. It is now 0.53 LSB, which moves the search's rounding point by 0.03 LSB.

The same runs read the first step from code 0 at 0.9 to 1.7 mV, several LSB. The bench held code -63 through start-up and read code 0 6 us after a jump of 15 mV, about three loop time constants at tt, and a first reordering read code 0 at 34 us, while the output still creeps after start-up at slow_cold. The bench now reads code 0 from 45 us, after the creep, and gives every jump of 30 codes or more 20 us and the jump across the range 25 us. The transient is 136 us.

Trim bench on the extracted buffer with the final plates and windows (commit e13c07a, `signoff sim` runs `v_trim_tt`, `v_trim_sc` and `v_trim_fh`):

| point | LSB (mV) | range + (mV) | range - (mV) | smallest step (mV a code) | largest step (mV a code) | first step (mV) | half step (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.08 V | 0.2215 | 13.39 | 14.53 | 0.2017 | 0.5428 | 0.4333 | 0.2627 |
| tt, 1.2 V | 0.2301 | 13.93 | 15.07 | 0.2122 | 0.5481 | 0.3744 | 0.2264 |
| tt, 1.32 V | 0.2403 | 14.58 | 15.69 | 0.2198 | 0.5754 | 0.3687 | 0.2255 |
| slow_cold | 0.2439 | 14.82 | 15.90 | 0.2208 | 0.5931 | 0.4438 | 0.2580 |
| fast_hot | 0.2323 | 14.27 | 15.00 | 0.2193 | 0.4646 | 0.3979 | 0.2309 |

Every trim row is met. The largest step is the carry from +31 to +32, 2.0 to 2.4 LSB, and the first step is 1.6 to 1.9 LSB, so the transfer is monotonic but its steps near code 0 and at the carry are coarse. The first step is larger than an LSB at every point, by about 0.15 mV, even with code 0 read after the creep. It was not traced further. It widens the rounding interval of the search near code 0 by about 0.6 LSB.

## First runs of gf_follower

Every follower bench now runs `gf_follower` with `cal` low, `rst_n` low through the supply ramp and the code at 0, and gf_cal runs in ngspice through d_cosim. The first runs were on the schematic (`--schematic`) at commit d5cac05, before the trim delays were drawn. The calibration ran then with `cal` at 60 us and a 560 us transient.

| bench | point | figure |
|---|---|---|
| follow | tt | 4.009 mV (-0.281 mV at VDD/2) |
| ripple_trim, code +63 | tt | 0.251 mVpp at VDD/2, 1.247 mVpp at full scale |
| power | tt | 7.904 uW, against 7.892 uW for the buffer alone (`power` of `signoff/gf_buffer.toml`) |
| startup | slow_cold | 14.07 us |
| calibrate, two samples | tt | residual -0.149 and -0.189 mV, codes -15 and -9, calibration 290.6 and 288.9 us |

The follow run took 11.5 CPU-minutes for 127 us against 5.7 for the buffer with the trim delay alone. A 30 us cut of the same deck took 108 s with gf_cal through d_cosim, 84 s with its outputs held by sources and 75 s with the bank plates as plain capacitors (ngspice alone, tt). The trim delay roughly doubles the time of every follower run and d_cosim adds about a quarter, so the `calibrate` and `model` benches have 90 and 80 minutes.

On the extracted buffer (commit 565ae4d, `cal` at 30 us, 420 us of transient, run `x_cal`) the calibration took 330.3 and 330.4 us and left -0.079 mV at code -10 and -0.324 mV at code 0, so one of the two samples misses the 0.3 mV row. Every residual on either netlist is negative. About 0.1 to 0.2 mV of it is the drop across the 10 kOhm source, which carries the current of both input legs during a decision and which the decision cannot see. The rest comes from the trim's coarse steps near code 0: the first step is 0.37 mV at tt, 1.6 LSB, so a part whose offset lies between code 0 and code -1 can be left about 0.2 mV from the nearest code. The row stays on the pending list with these figures. The levers are a first step of one LSB (the code-0 load of the slow nodes) and a search that allows for the source drop.

## Command benches without the follower's leaf cells

The clean-clone CI run of commit 8cc45a5 failed `loop`, `loop_unloaded` and `model` at every corner with "unknown subckt: gf_inv" inside gf_follower. A command bench gets in `$SIGNOFF_NETLIST` only the cells that its `cell` list names, and these listed only gf_buffer, while their decks now hold gf_follower with its gf_inv, gf_inv_in, gf_cal_switch and gf_cal_sense_in. The lists now name those cells too, as do the start-up ramp benches outside CI. `loop_unloaded` at tt then read 69.85 deg of phase margin and 114.9 kHz (extracted buffer, leaf cells from their schematics).

The same run measured the other follower rows on gf_follower with the drawn buffer. Every one of them is met, but the trim delay has cost DC loop gain:

| row | tt | slow_cold | fast_hot | before the trim (CI run of 9618614) |
|---|---|---|---|---|
| two-level DC loop gain (dB) | 33.95 | 34.74 | 32.41 | 37.49, 37.26, 37.82 |
| follow error (mV) | 4.846 | 4.491 | 6.207 | 4.57, 4.28, 5.47 |
| ripple at VDD/2 (mVpp) | 0.210 | 0.246 | 0.590 | 0.296, 0.255, 0.474 |
| full-scale ripple (mVpp) | 1.320 | 1.268 | 1.715 | 1.255, 1.262, 1.57 |
| start-up (us) | 10.21 | 14.45 | 6.572 | 9.71, 14.39, 7.0 |
| chain delay t_d (ns) | 68.56 | 117.2 | 38.24 | 54.95, 93.35, 28.33 |

At the crossing ss, 1.08 V, 70 C with rhigh and MIM at bcs the two-level gain is 30.99 dB against 30 (32.43 before), and the full-scale ripple 1.984 mVpp. Power at tt is 9.012 uW. The rise and fall delays of the trim path differ by 11 ns at tt (57.79 and 68.56 ns), which shifts the two pulses of a limit cycle against each other and is the likely cause of the lost gain. It was not traced further.

## Dead zone from the pb and nb lines

The CI run of d1a8da4, the first in which the `model` bench ran on the buffer with the trim delays drawn, read a dead zone of 1.303 mV at slow_cold against the 0.3 mV row, from 0.088 mV before the trim. The model bench's CM-loop deck, run alone at slow_cold on the extracted buffer of that commit, gave the same 1.303 mV. At vD of 2 to 10 mV each edge of the limit cycle carried a fixed charge of the wrong sign, about a fifth of the charge of a 2 mV pulse, so both branch lines moved away from zero by the same amount.

The same deck gave 0.146 mV on the schematic. It also gave 1.38 mV with every coupling capacitance of the trim lines' nets turned into capacitance to ground, and 1.36 mV with every coupling between a net of chain p (p, pb, the delayed pair and line p) and one of chain n turned the same way. So the cause is not the coupling between the two lines. It is not traced beyond this.

The layout had pb and nb on neighbouring metal4 lines 0.8 um apart, on either side of the axis, all the way from the logic row to the trim rows. That gave 14.8 fF between them and 44 to 46 fF on each. The layout script first put pb at -3.2 um and nb at +4.0 um from the axis, the nearest places clear of line p's slow-node tap at +1.31 um and of the tri-state resistor drops at -4.11 and +2.83 um. The coupling between them fell to 1.2 fF, and the same deck read 0.002 mV at slow_cold. That placement made two decks stop (next section). pb and nb now stand at -2.0 and +4.6 um. There the same deck reads 0.028 mV at slow_cold and -0.063 mV at tt, with DRC and LVS clean and the area unchanged at 32,162 um2. With that placement the `model` bench (`signoff sim`, runs `Ymodel_tt` and `Ymodel_slow_cold`) reads a dead zone of -0.076 mV at tt and 0.027 mV at slow_cold, and the trim bench at its 1 ns ceiling (runs `Ztrim_*`) reads an LSB of 0.223 mV at tt (0.215 and 0.233 mV at 1.08 V and 1.32 V), 0.237 mV at slow_cold and 0.227 mV at fast_hot. Its first step from code 0 is 0.267 mV at tt and 0.311 mV at slow_cold and fast_hot, against 0.374 and 0.444 mV with the lines side by side. The chain delay reads 68.3, 116.3 and 36.9 ns at tt, slow_cold and fast_hot (runs `Ydelay_*`).

## Decks stopped with pb and nb near the resistor drops

With pb at -3.2 um and nb at +4.0 um, two decks stopped with "timestep too small". The model bench's CM-loop deck stopped at tt at the 2 ns step ceiling, at node `xdut.xp` at 113.1 us (the -10 mV level), and at 94.7 us (the +10 mV level) with `rshunt = 1e12` added. The trim deck stopped at fast_hot at its 1.5 ns ceiling, at node `inp` at 49.8 us. Each ran through with a 1 ns ceiling. The trim deck also ran through with 20 fF added on `inp`, and with trapezoidal integration. So the stop is numerical and moves with any change. Both nodes hang on rhigh legs.

pb ran 0.91 um from the resistor drop at -4.11 um, and coupled 1.27 fF into each of two pull-up degeneration nodes of the output stage (0.23 fF before the move). nb ran 1.17 um from the drop at +2.83 um. At -2.0 and +4.6 um those couplings fall to 0.43 fF, and both decks run through at their own ceilings: the CM-loop deck at tt at 2 ns, and the trim deck at fast_hot. The trim deck then stopped at tt 1.32 V instead, at node `inp` at 72.4 us. At that moment the floating bottom plates of the off bits followed their slow node between ground and the supply, with nothing out of the ordinary on the nodes saved. The trim deck now runs at a 1 ns ceiling. The model bench takes its CM-loop run at 1 ns all the same. At that step it ran through at all three corners with the first placement, and it took 10 minutes at slow_cold against 8 at 2 ns, on a machine with other runs going.

## Source drop in the search

In the follower the 10 kOhm source carries the current of the `inp` leg, (inp - V_T)/R, so `inp` sits Rs (inp - V_T)/R below the source. With `inn` on `inp` during a decision both inputs move together, and a full copy of the leg leaves `out` at `inp`, so the search leaves every part that far below the source. The model bench's CM-loop runs on the extracted buffer put V_T at 0.577 V at tt (0.500 V at slow_cold, 0.666 V at fast_hot) and the branch Gm at about 31 uS (22 uS and 42 uS), so the drop is 0.084 mV at tt, and about 0.15 mV at slow_cold if R stays at its typical 2.74 MOhm.

The copy is now four of the leg's five segments, 4R/5. The search then leaves `out` above `inp` by (inp - V_T)/(4 R Gm), which equals the drop where Gm = 1/(4 Rs) = 25 uS. By the same figures, the drop left is under 0.02 mV at tt and at slow_cold. This is the second attempt at `cal_residual`. The `calibrate` bench (`signoff sim`, run `leg_cal`, tt, three samples, extracted buffer with pb and nb at -3.2 and +4.0 um) read +0.126 mV at code -30, +0.099 mV at code -12 and -0.118 mV at code +6, with calibration times of 332.0, 329.6 and 329.7 us. The codes differ from those of the first attempt because the mismatch draws follow the devices in the netlist, and the leg lost one. That extraction also moved the trim's first step from 0.374 mV (1.6 LSB) to 0.248 mV (1.09 LSB) and the half step from 0.226 mV to 0.140 mV at tt (trim bench, run `trim_new`). So the coarse first step came with the dead zone, and the run does not separate the share of the two changes in the residual. The CI run of c522e59, with pb and nb at their final places, read +0.204 mV at code -25, +0.005 mV at code -14 and -0.232 mV at code +9, with calibration times of 332.4, 329.7 and 329.4 us.

## Chain delay with the trim delay

The trim delay put `chain_delay` out again: 116.3 ns at slow_cold in the CI run of c522e59, against 93.35 ns before the trim and 100 ns allowed. The step deck of the `delay` bench at slow_cold, run with the trim line's nodes saved, showed where the 23 ns after `p` went on the falling edge. The slow node `b` took 10.5 ns. The output selector's node `y` took 4.3 ns more, because the selector's transmission gate took `b` itself. `pd` took 6.4 ns more, because its inverters saw that slow edge of `y`. `pd` and `pbd` also ran side by side at 0.8 um on metal4 down to the decoder, with 15.2 fF between them.

Three attempts were made, recorded in `doc/attempts/chain_delay_3.md` to `_5.md`:

| attempt | change | t_d, slow_cold (ns) | result |
|---|---|---|---|
| 3 | each slow node read by one inverter alone, the selector fed from a second inverter, no fixed plates, `pd` and `pbd` 1.6 um apart | 104.2 (bench, extracted) | short by 4.2 ns, kept |
| 4 | attempt 3 with twice the current units and the plates 1.96 times larger | 99.10 (patched netlist) | met by 0.3 ns before the wiring of the larger plates; the block grows to 43,023 um2, not kept |
| 5 | attempt 3 with a faster chain tail and readers that trip higher | 101.18 (patched netlist) | short by about 1.8 ns, not kept |

Attempt 3 is in the circuit and the layout. DRC and LVS pass, and the area stays 32,162 um2. `signoff sim signoff/follower.toml delay` on its extracted buffer reads:

| corner | t_d rising (ns) | t_d falling (ns) | before (CI run of c522e59) |
|---|---|---|---|
| tt | 54.82 | 61.16 | 68.32 |
| slow_cold | 97.71 | 104.2 | 116.3 |
| fast_hot | 34.02 | 31.50 | 36.9 |

The trim rows stay met. The slow nodes lost 11 fF of fixed plates each, so the first step from code 0 came closer to an LSB and the carry step fell:

| point | LSB (mV) | range + / - (mV) | smallest step (mV a code) | largest step, +31 to +32 (mV a code) | first step (mV) | half step (mV) | before (CI run of c522e59): LSB, smallest, largest, first |
|---|---|---|---|---|---|---|---|
| tt 1.08 V | 0.2137 | 13.33 / 13.60 | 0.2056 | 0.3998 | 0.2231 | 0.1171 | 0.2149, 0.2038, 0.4939, 0.2633 |
| tt | 0.2226 | 13.91 / 14.14 | 0.2117 | 0.4326 | 0.2326 | 0.1267 | 0.2232, 0.2147, 0.5406, 0.2672 |
| tt 1.32 V | 0.2316 | 14.42 / 14.76 | 0.2134 | 0.4293 | 0.2347 | 0.1280 | 0.2328, 0.2226, 0.5626, 0.2725 |
| slow_cold | 0.2369 | 14.75 / 15.11 | 0.2250 | 0.4186 | | | 0.2368, 0.2219, 0.5650, 0.3108 |
| fast_hot | 0.2262 | 14.04 / 14.46 | 0.2116 | 0.3808 | 0.2240 | 0.1182 | 0.2268, 0.2228, 0.3828, 0.3105 |

The runs are `signoff sim signoff/follower.toml trim` at tt (its three supply points), slow_cold and fast_hot on the extracted buffer of this change. The slow_cold run was made before the session's run folders were lost, and its first and half steps were not kept. The first step is now 1.04 LSB at tt and the half step 0.57 LSB, against 1.20 and 0.68 before, so the search's rounding near code 0 is closer to exact. The range at tt and 1.08 V, the point nearest its row, fell from 13.54 mV to 13.33 mV.

The other rows that the change could move were run on its extracted buffer. `loop_unloaded` at ff, 1.32 V, 0 C with rhigh and MIM at wcs (`signoff sim signoff/crossings_ci.toml`) reads 62.51 deg of phase margin at 123.3 kHz, against 62.01 deg in the CI run of c522e59. The `model` bench at slow_cold ran out of its 80 minutes in its last deck, with ten runs on the eight cores. Its CM-loop lines were printed before that: the branch currents at vD of 2, 5 and 10 mV, fitted as the bench fits them, put the dead zone at -0.004 mV against 0.027 mV before and the 0.3 mV row. The `calibrate` bench at tt read a residual of -0.065 mV at code -5 and +0.026 mV at code -3 on samples 1 and 3, with calibration times of 327.5 and 327.9 us. Sample 2 ran out of its 90 minutes in the same crowded run, so it has no figure here. The codes differ from those of the CI run of c522e59 (-25, -14 and +9), because the mismatch draws follow the devices in the netlist, which gained an inverter in each line and lost the fixed plates.

The row is out of reach in this floorplan. At code 0 the slow node still takes about 6 ns at slow_cold, on about 30 fF of extracted wiring and the bottom plates' wiring in series with their plates, and the gates of the line about 5 ns, against the 6.6 ns of slack that the chain leaves (Share of the budget for the trim delay). The slow node's time is C V_trip / I_unit. Halving C is not possible, since the wiring is the load, so the current must double, and then the plates must double to keep the LSB (attempt 4). That adds about 1,000 um2 of MIM, and the block grows by a third because the wider stack columns and plate groups no longer fit the rows and the strip. The trim delay (2,850 um2) and gf_cal's cells (2,467 um2 from Yosys with the kit's typical library, before placement) already take 5,317 um2 of the calibration's 6,000 um2. Faster gates after the slow node (attempt 5) gain at most 2.4 ns, and higher trip points also shorten the slow node's swing and so the LSB, which the range at tt and 1.08 V needs. What is left is the chain before `p`, which takes 93.35 ns of the budget at slow_cold: more current in gf_inv_in, the third attempt of the earlier chain-delay work that was not needed then. That moves the input pair's design point, the power (9.1 uW at tt, against 30 uW and the stretch goal of 10 uW) and the loop figures at every corner and crossing, so it belongs with the whole specification and not with the calibration. The row stays on the pending list with 104.2 ns.

## Time-outs with every core busy

With ten `signoff sim` runs on the eight cores, one `calibrate` sample at tt ran past its 90 minutes and the `model` bench at slow_cold past its 80, in its last deck at 252 of 262.5 us. A run takes about twice as long with every core busy as alone: the `delay` bench at tt took 193 s beside seven other runs and 101 s alone, and the trim bench at tt on the buffers before and after the chain-delay change took 1,079 s and 1,117 s side by side. The circuit change costs about 4 %, and the load the rest. CI starts all three sign-off runs at once, so `follower.toml` and `crossings_ci.toml` now set `patience = 2`, which doubles every time-out. No limit changes with it.

## CI past its two hours

The CI run of 9e7ba0d stopped at CI's limit of 7,200 s with the follower still running. `crossings_ci` had ended after 3,648 s and `gf_buffer` after 660 s. The run before it, of c522e59, had passed in 7,125 s. In a clean-clone run of 9e7ba0d here, the follower's runs started in the order of the rows, the locked rows first. The three `calibrate` samples (420 us of transient each) therefore started 94 minutes in, and the `model` runs 86 minutes in (first file of each run folder), so the longest runs came last.

The changes below keep every row, corner, sample and fault of CI.

| change | what it saves |
|---|---|
| the whole calibration leaves CI for `make calibration`, and CI makes one decision from a loaded code at every corner instead (next section) | 3 runs of 420 us at tt become 3 runs of about 210 us, one at each corner, each in two decks |
| the offset bench stops at 35 us and reads 25 to 35 us, where it read 40 to 50 us | 15 us of 50 in each of the 30 samples |
| the model bench aims the transistors' tones at the model's own crossing, from a model tone at 100 kHz, instead of a first transistor pass | about 70 us of transient on gf_follower at each corner |
| the rows of `follower.toml` stand with the longest benches first (`loop_unloaded`, `trim`, `decision`) | the order in which the runs start after the locked rows |

In the clean-clone run of de160d1 the model bench, with the tones aimed at the model's crossing, reads a transistor GBW of 81.50, 56.62 and 115.4 kHz at tt, slow_cold and fast_hot, against 81.13, 56.39 and 115.3 kHz from the `loop` bench of the same run, and a model GBW error of 2.45, 1.78 and 1.53 %. Its THD (0.1006, 0.0922 and 0.1287 %) does not depend on the tones. The transistor tone deck at tt that stopped at 88.9 us with xtrtol=7 (below) ran through there with trtol at 1.

The 30 offset samples of the clean-clone run of 9e7ba0d, read again over 25 to 35 us, move by 0.016 mV at most. Their sigma reads 3.2418 mV against 3.2417 mV, and their mean -1.1749 mV against -1.1734 mV.

Simulator settings were tried on one offset sample of the extracted buffer (seed 1, tt, 50 us, ngspice run by hand, four runs side by side) and left out. Each read an offset of -1.271 mV, except the 5 ns ceiling with -1.266 mV.

| settings | CPU time (s) | why they are left out |
|---|---|---|
| as in CI | 330 | |
| `set xtrtol=7`, which keeps trtol at 7 where the A devices of gf_cal would cut it to 1 | 273 | with it two decks on gf_follower stopped with "timestep too small": the model bench's transistor tones at tt at 88.9 us, and a `calibrate` sample at 109.8 us |
| the KLU solver | 314 | 5 %, and the PDK's own ngspice set-up notes that KLU does not yet work for every simulation |
| xtrtol and KLU | 248 | as xtrtol |
| xtrtol, KLU and a 5 ns step ceiling | 179 | as xtrtol, and 4 of 50 samples stopped at 5 ns before the 2 ns ceiling (Timestep too small on the extracted netlist) |
| xtrtol, KLU and `reltol=1e-3` | | stopped with "timestep too small" at 49.5 us |

A clean-clone `.ci/run` of de160d1, which holds the changes above, started the `model` runs 87 to 93 minutes in, as the run of 9e7ba0d did, and was still in them after two hours. Three `decision` runs of `signoff sim` went beside it for 65 of those minutes. An offset run on gf_follower costs about 6.6 s of CPU a simulated microsecond (the deck above, four runs side by side), and CI holds about 70 follower runs, each with 25 to 45 us of start-up before it measures. The lever left is to start every bench but `startup` from the operating point with initial conditions. It moves every window, so each must be shown again to move its figure by no more than 2 %.

## Tone periods and a warm start

The clean-clone run of de160d1 took 12,788 s for its sign-off runs, against CI's 7,200 s. The first and last file of each run folder of that run give the time of each run, with eight runs side by side. The tone runs of `loop`, `loop_unloaded` and `model` took about a third of the follower's run time, the 30 offset samples an eighth, and the ripple runs at the code ends, `trim` and `decision` about a fifth together. Two changes cut the simulated time, and every row, corner, sample and fault stays in CI.

| change | simulated time |
|---|---|
| each tone runs one settle period and one measured period, where it ran one and three | the tone runs of `loop`, `loop_unloaded` and `model` at each corner roughly halve |
| every bench but `startup` and `decision` ramps the supply in 1 us instead of 10 us and starts `out` and `inp` at VDD/2 (`benches/warm_start.inc`), and each first level ends 10 us sooner | 10 us of every such run, 13 us of each offset sample (it reads 16 to 22 us and stops at 22 us) and 15 us before the first tone |

The tone runs of the clean-clone run of de160d1 were read again over the first of their three measured periods. In `loop`, `loop_unloaded` and `model` at tt, slow_cold and fast_hot, GBW moved by at most 0.03 % and the phase margin by at most 0.2 deg. With the warm start as well, the largest move in the runs below is 0.29 deg of unloaded margin at fast_hot. The spread of GBW at half amplitude read 1.83, 1.09 and 2.02 % against 1.92, 1.03 and 2.11 %.

The warm start does not start the limit cycle at once. With `out` at VDD/2, `out` still dips by 200 to 300 mV while the loop starts, and no whole limit cycle is found before about 10 us, also with the supply up from time zero or with `cmp` set too. It has still settled about 10 us sooner than after the 10 us ramp. Averaged over 17 to 22 us it lies within 1 uV of its final value at tt, and over 21 to 26 us within 30 uV at slow_cold (the `follow` deck cut to 26 us, ngspice by hand on the extracted buffer). The model's own tone runs start the same way, so that its tones and the transistors' see the same start. `startup` keeps the 10 us ramp, because its row is the start-up itself. `decision` keeps it, because its survey holds code 0 until its windows, and `make calibration` keeps it.

The figures below compare the clean-clone run of de160d1 with `signoff sim` runs of the cut benches on the extracted buffer (runs `cut2`).

| bench | corner | figure | before | after |
|---|---|---|---|---|
| `follow` | slow_cold | error_mv, error_mid_mv | 3.800, -0.3448 | 3.801, -0.3447 |
| `dc_gain` | slow_cold | loop_gain_db | 38.91 | 38.91 |
| `ripple` | slow_cold | ripple_mvpp, ripple_full_scale_mvpp | 0.2264, 1.261 | 0.2263, 1.261 |
| `ripple_trim` | slow_cold, code -63 / +63 | ripple_mvpp | 0.4927 / 0.1858 | 0.4926 / 0.1855 |
| `ripple_trim` | slow_cold, code -63 / +63 | ripple_full_scale_mvpp | 1.333 / 1.403 | 1.333 / 1.403 |
| `loop` | slow_cold | gbw_khz, phase_margin_deg, spread (%) | 56.39, 77.14, 1.03 | 56.39, 77.17, 0.85 |
| `offset` | tt, seeds 1, 2, 3 | offset_mv | -1.275, -5.270, -0.8872 | -1.274, -5.270, -0.8877 |
| `trim` | slow_cold | range +/- (mV), LSB (mV), smallest step | 14.75 / 15.11, 0.2369, 0.2250 | 14.75 / 15.12, 0.2370, 0.2242 |
| `trim` | tt, 1.32 V | range +/- (mV), LSB (mV), smallest step | 14.42 / 14.76, 0.2316, 0.2134 | 14.42 / 14.76, 0.2316, 0.2183 |
| `loop_unloaded` | fast_hot | gbw_khz, phase_margin_deg, spread (%) | 175.6, 68.39, 1.74 | 175.7, 68.10, 1.87 |
| `model` | tt | transistor_gbw_khz, gbw_error_pct, thd_pct, dead_zone_mv | 81.5, 2.446, 0.1006, -0.08284 | 81.5, 2.448, 0.1006, -0.08284 |

The trim steps that no row judges move more. At slow_cold the first step reads 0.2568 mV against 0.2488 mV and the step from +31 to +32 0.4441 mV against 0.4186 mV, because each code is read over 5 us, about three limit cycles there.

Two more levers were tried and left out. gf_cal replaced by its reset levels, as fixed resistors to the rails, cut a 30 us `follow` run at tt from 137 s to 100 s of CPU, but all of that came from trtol. Without the A devices of gf_cal, ngspice keeps trtol at 7, and with trtol set to 1 the same run took 127 s against 130 s. So it is the xtrtol case of the previous section, left out for the same reason. A coarser step ceiling was not tried again.

The rows of `follower.toml` now stand with `decision`, `model_fit`, `loop_unloaded`, `ripple_trim` and `trim` first, in the order of their run times. A schedule of eight slots, with the run times of the clean-clone run of de160d1 scaled by the simulated time, gives 143 minutes for the spec runs against the 197 that the same schedule gives for that run, which took 198.

## Decision from a loaded code

A request made while `trim_load` is high now runs one decision from `trim_in`. gf_cal keeps the sign bit and magnitude bits 5 to 1 of `trim_in`, sets bit 0 as the trial, and makes the LSB decision of the full search with `half` high, with 16 cycles of auto-zero and 32 of integration. It then closes the loop and raises `cal_done` as after a full search. A code stored from an earlier calibration can so be refreshed at power-up in 51 clock cycles instead of 339. The sign is kept, so the code can only move to its neighbour with bit 0 decided. The sequence test in Icarus covers the refresh at loaded codes 12, -20, 0 and 13 (bit 0 already set), with offsets on either side of the trial and at the tie.

The `decision` bench runs the refresh on the extracted follower at every corner, in two decks. The first holds codes 0, +1, +2, -1 and -2 through `trim_load` and reads `out` against the source at each. The second loads the pair of codes that holds the best of them (extrapolated past +-2 at the last step), requests the decision at 40 us, and reads the residual over the last 10 us, 15 us after `cal_done`. The whole calibration time is the decision's own time plus six more decisions of 48 cycles at the clock period measured during it. The sequence test counts the 3 + 7 x 48 gated clock edges of a full search against 3 + 48 for a refresh.

The first version of the bench loaded the pair from the offset at code 0 alone, read over 25 to 35 us, and an LSB of 0.225 mV. It failed in two ways (`signoff sim`, extracted, runs `dec3`).

| corner | what happened | cause |
|---|---|---|
| slow_cold | loaded +2, residual -0.902 mV | at 35 us `out` still creeps at slow_cold: code 0 read +0.342 mV there, but code +1 read +0.095 mV over 25 to 35 us and -0.603 mV over 35 to 40 us, so the part needed a negative code |
| tt | loaded -2, residual +0.271 mV | the steps next to code 0 are not equal: -0.359, -0.045 and +0.270 mV at codes 0, -1 and -2, against -0.591 and -0.864 mV at +1 and +2, so code -1 was the nearest, not -2 |

The survey of five codes replaced the estimate, and code 0 now holds to 45 us. In the runs `dec_final` (`signoff sim`, extracted, the bench as committed) the survey reads as below, in mV of `out` against the source.

| corner | -2 | -1 | 0 | +1 | +2 | loaded pair |
|---|---|---|---|---|---|---|
| tt | +0.269 | -0.057 | -0.362 | -0.593 | -0.869 | -0 and -1 |
| slow_cold | +0.325 | -0.102 | -0.343 | -0.597 | -0.898 | -0 and -1 |
| fast_hot | +0.789 | +0.490 | +0.140 | -0.096 | -0.377 | +0 and +1 |

The decision then leaves the residuals below (the same runs). At tt the whole calibration time from the decision, 327.8 us, matches the 327.5 and 327.9 us of the whole search on two mismatch samples.

| corner | code after the decision | residual (mV) | decision (us) | whole calibration (us) |
|---|---|---|---|---|
| tt | -1 | -0.041 | 50.31 | 327.8 |
| slow_cold | -1 | -0.044 | 70.73 | 455.2 |
| fast_hot | 0 | +0.140 | 34.40 | 224.7 |

At fast_hot the decision keeps code 0 (+0.140 mV) against +1 (-0.096 mV), because the search aims `out` above the source by the source's drop (Source drop in the search).

The steps next to code 0 are uneven, 0.23 to 0.43 mV against an LSB of 0.22 to 0.24 mV over the whole range. Each code is read 3 us after the step, so part of this may be settling. The trim bench measures only the positive side next to code 0, so its first-step figure does not show it. The LSB row, over the whole range, is not affected.

## One follower transient, and CI within the hour

The clean-clone run of the recovered benches took 7,900 s here, past CI's 7,200 s, and the locked rows now read the DC figures (`loop_gain_db`, `ripple_mvpp`, `power_uw`, `settle_us`) from one `follow` bench and GBW and phase margin from the transistor tones of the `model` bench. The changes below follow from both.

| change | why |
|---|---|
| `dc_gain`, `ripple`, `power`, `startup` and `follow` become one `follow` deck a corner: the 10 us supply ramp of the start-up row, VDD/2 until 50 us, then +250, +100, -100 and -250 mV for 35 to 36 us each | 192 us of transient a corner against 434 us for the five decks; each level is read over its last 10 us, the power over 30 to 50 us and the start-up against the VDD/2 level |
| the `loop` bench leaves CI, and the `model` bench plays the transistor tones from its own first pass, with the half-amplitude tone and the 5 % spread check that `loop` made | one set of loaded tones a corner |
| the `model` bench runs its transistor tones beside its block runs, and the CM-loop staircase beside the drive run | the tones and the staircase were the two longest chains of runs in the sign-off |
| decks that never raise `cal` hold gf_cal's outputs at their reset levels through 1 kOhm (`benches/logic_idle.inc`) instead of running it through d_cosim | its A devices held trtol at 1, about a third more CPU time for every follower run |
| the planted faults and the rows at tt that catch them move to `signoff/typical.toml`, which runs beside the follower | the faults phase no longer waits for the follower's corners |
| `trim`, `ripple_trim` and `decision` move to `make calibration-rows`, outside CI | with them CI ran past two hours, and the specification puts calibration records on the model |

### Solver options that stopped decks

`.option xtrtol=7 klu`, which keeps trtol at 7 beside gf_cal's A devices, was tried first on every follower deck. It saved about a third of the CPU time (the follow deck at tt took 620 s against 944 s), but it stopped five decks with "timestep too small" (cause unrecorded): the follow deck at fast_hot at 109.0 us, offset sample 22 at 19.9 us and the unloaded tones at ff_cold_res_wcs at 32.1 us (clean-clone run of 13d0048), a `calibrate` sample at tt at 63.3 us and `ripple_trim` at fast_hot with code -63 at 5.4 us. Holding gf_cal at its reset levels keeps trtol at 7 with no A device in the circuit, and both CI decks that had stopped ran through that way. The decks in which the logic acts (`calibrate`, `decision`, `ripple_trim` with its code loaded through `trim_load`) keep gf_cal and the default options. The CM-loop staircase at a 2 ns ceiling with KLU stopped at tt at 63.6 us at node `xp`, so it keeps its 1 ns ceiling.

### Figures before and after

The locked rows of the clean-clone run of 843473c (the recovered benches, each on its own deck, gf_cal through d_cosim) against the clean-clone run of 6d40731 (one `follow` deck, the tones in the `model` bench, gf_cal idle in both). Both are on the extracted buffer, at tt, slow_cold and fast_hot.

| row | 843473c | 6d40731 |
|---|---|---|
| `follow_corners` (mV) | 4.166, 3.801, 5.551 | 4.163, 3.800, 5.544 |
| `dc_loop_gain` (dB) | 37.94, 38.91, 36.62 | 37.98, 38.94, 36.66 |
| `gbw` (kHz) | 81.1, 56.39, 115.3 | 81.19, 56.45, 115.4 |
| `phase_margin` (deg) | 75.78, 77.17, 75.75 | 75.86, 77.25, 75.76 |
| `phase_margin_unloaded` (deg) | 69.12, 71.56, 68.10 | 69.14, 71.51, 68.14 |
| `ripple` (mVpp) | 0.2386, 0.2263, 0.7139 | 0.2450, 0.2274, 0.7160 |
| `ripple_full_scale` (mVpp) | 1.331, 1.261, 1.731 | 1.334, 1.262, 1.734 |
| `power`, tt (uW) | 8.825 | 8.827 |
| `startup` (us) | 9.692, 14.44, 6.551 | 9.689, 14.45, 6.522 |
| `thd` (%) | 0.1006, 0.09224, 0.1287 | 0.1006, 0.09224, 0.1287 |
| `model_gbw_agreement` (%) | 2.448, 1.782, 1.556 | 2.093, 1.399, 1.569 |
| crossings: loop gain, ripple, full-scale ripple at ss_hot_res_bcs; unloaded margin at ff_cold_res_wcs | 33.82 dB, 0.2292, 1.966 mVpp; 62.13 deg | 33.84 dB, 0.2305, 1.968 mVpp; 62.18 deg |

The largest moves are 0.04 dB of loop gain and 8 uV of ripple. The GBW of 843473c came from the `loop` bench and that of 6d40731 from the model bench's own tones, which now start from a transistor first pass where they started from the model's, so the model's GBW error moved by up to 0.4 points. In the run of 6d40731 one offset sample (seed 7) stopped with "timestep too small" at node `inp` at 21.2 us with gf_cal held, so the offset deck runs gf_cal through d_cosim again, as in every CI run before it.

### Cost

Each run's time from its first to its last file in the clean-clone run of 6d40731, with every configuration side by side on eight cores:

| bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| follow | 1,351 | 1,158 | 1,576 |
| model | 1,415 | 1,272 | 1,612 |
| loop_unloaded | 468 | 507 | 494 |
| delay | 98 | 83 | 74 |
| model_fit (`typical.toml`) | 1,425 | | |
| follow at ss_hot_res_bcs, loop_unloaded at ff_cold_res_wcs (`crossings_ci.toml`) | 1,379, 946 | | |
| power (`gf_buffer.toml`) | 371 | | |
| faults: pull_down_length (model_fit), swapped_decoder (follow) | 562, 313 | | |

The 30 offset samples took 60 to 160 s each. The whole `.ci/run` took 33 min 57 s of wall time and 238 CPU-minutes, against the 7,900 s of the run of 843473c. `signoff/typical.toml` ended last, after its model fit (1,425 s) and its faults phase (570 s). The aims of 30 minutes and 150 CPU-minutes are still missed, and the item stays on the pending list.

In that run `swapped_decoder` still stood in `typical.toml`, beside a second `follow` run at tt (1,352 s) that only it needed. It is back in `follower.toml` on `follow_typical`, so the follower's faults phase holds one follow run under the fault (313 s above), and `typical.toml` keeps the model and logic faults.

The clean-clone run of a75a570 holds both changes and the documents. It took 36 min 35 s of wall time and 231 CPU-minutes (13,795 s user and 67 s system), and its `.ci/run` exited 0. `follower.toml` ended after 2,150 s (its faults phase 262 s), `typical.toml` after 1,836 s, `crossings_ci.toml` after 1,268 s and `gf_buffer.toml` after 343 s. Every row figure equals that of the run of 6d40731, and the 30 offset samples give a sigma of 3.242 mV, as in the run of 843473c.
