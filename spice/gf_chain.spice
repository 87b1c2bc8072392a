* gf_chain
.subckt gf_chain in out out_b vdd vss
x1 in s1 vdd vss gf_inv_in
x2 s1 s2 vdd vss gf_inv2
x3 s2 out_b vdd vss gf_inv
x4 out_b out vdd vss gf_inv
* wire loads
cw1 s1 vss 2f
cw2 s2 vss 2f
.ends
