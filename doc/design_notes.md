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
