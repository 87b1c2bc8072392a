* runner test netlist with top_block as extracted
.subckt top_block inp inn out vdd vss
r1 inp out 1.02k
c1 out vss 3f
.ends
