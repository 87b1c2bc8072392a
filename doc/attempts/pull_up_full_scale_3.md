# pull_up_full_scale, attempt 3: short channels, current set by the resistor

Change: driver channels at 0.15/0.5, near velocity saturation, with the current set by 180 um of rhigh dropping several hundred millivolts.

Run: `drive` bench at slow_cold on the schematic of that step.

Figure: pull-up ratio 0.666 at slow_cold, against 0.85.

Falls short, and worse than the kept design, because the resistor now sets a current that follows VDD - out. Meeting 0.85 needs a driver gate that turns on to one threshold from its source instead of to the rail (for example from a replica in gf_tristate), a change of topology.
