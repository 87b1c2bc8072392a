# Design notes

Each entry is a failure met while the buffer was built, with its cause and the fix. Figures name the bench and corner that produced them, and all come from the schematic.

## Full-scale ripple above 3 mV

At VDD/2 + 250 mV and VDD/2 - 250 mV the network draws about 100 nA from `out`, and the output stage only conducts near the limit-cycle crossings. With the 20 pF load alone the `ripple` bench gave 5.3 mV and 6.7 mV at tt, against 0.82 mV at VDD/2. The cause is the droop of `out` between pulses, I_load x (gap between pulses) / C_L.

Fix (first attempt): C_out of about 30 pF (four 70 um x 70 um cap_cmim units) was added inside the output stage, and the stage went from four to six driver units to keep Gm / C. This gave 2.3 mV and 3.5 mV at tt. The low side still exceeds 3 mV, so the project row `ripple_full_scale` stays on the pending list.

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
