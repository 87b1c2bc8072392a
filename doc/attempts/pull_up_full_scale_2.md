# pull_up_full_scale, attempt 2: degeneration at its 50 mV budget

Change: 13 um of rhigh degeneration with the pMOS driver at 0.15/3.5 and the nMOS at three 0.15/4.7 in series, so that the resistor drops the 50 mV that the budget allows.

Run: `drive` bench at slow_cold on the schematic of that step.

Figure: pull-up ratio 0.772 at slow_cold, against 0.85.

Falls short because 50 mV of degeneration cannot take a driver with 0.6 V of overdrive out of triode, so the channel still sets the current.
