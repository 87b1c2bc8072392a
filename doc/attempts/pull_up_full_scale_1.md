# pull_up_full_scale, attempt 1: unit at half the channel length

Change: the gf_tristate unit at half its channel length and twice its current, the step that was kept for the full-scale ripple.

Run: `drive` bench at slow_cold on the schematic of that step.

Figure: pull-up ratio 0.774 at slow_cold, against 0.85. The model bench on the present extracted buffer gives 0.77 at slow_cold.

Falls short because the driver gate swings to the rail, so the channel is in triode over the whole output range, and the triode current ratio between two output levels does not depend on W/L.
