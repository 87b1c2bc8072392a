* warm start
* The supply ramps in 1 us and out and inp start at VDD/2, so that out has
* settled about 10 us sooner than after the 10 us ramp of the startup bench
* (doc/design_notes.md). The source must start at VDD/2 too.
.param supply_ramp=1u
.ic v(out)={vdd/2} v(inp)={vdd/2}
