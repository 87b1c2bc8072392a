* gf_output_stage
.subckt gf_output_stage p pb n nb out vdd vss

* decoder
xup pb n up vdd vss gf_nor2
xdn p nb dn vdd vss gf_nor2

* Three units against the CM extractor's two set Gm for 31.5 dB of two-level
* loop gain where R is lowest (ss, 70 C, rhigh bcs). The ratio of the counts
* sets GBW x t_eff, so both change together.
xu1 up dn out vdd vss gf_tristate
xu2 up dn out vdd vss gf_tristate
xu3 up dn out vdd vss gf_tristate

* C_out, 38.4 pF: holds the margin while the converter's sampling capacitor
* is disconnected, and divides the full-scale ripple. Five units stay under
* the 5625 um2 limit of one MIM plate.
xc1 out vss cap_cmim w=71.55u l=71.55u
xc2 out vss cap_cmim w=71.55u l=71.55u
xc3 out vss cap_cmim w=71.55u l=71.55u
xc4 out vss cap_cmim w=71.55u l=71.55u
xc5 out vss cap_cmim w=71.55u l=71.55u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
