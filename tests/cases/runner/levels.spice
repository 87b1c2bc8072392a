* runner test levels
.subckt inner_block a y vss
r1 a y 1k
.ends
.subckt top_block inp inn out vdd vss
x1 inp out vss inner_block
.ends
