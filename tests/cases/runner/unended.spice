* runner test levels with a lost .ends
.subckt top_block inp inn out vdd vss
r1 inp out 1k
