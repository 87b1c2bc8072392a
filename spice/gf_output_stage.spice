* gf_output_stage
.subckt gf_output_stage p pb n nb out vdd vss

* decoder
xup pb n up vdd vss gf_nor2
xdn p nb dn vdd vss gf_nor2

* Two units give I_drive for PM near 65 deg with the 20 pF load disconnected.
* The ratio to the CM extractor's one unit sets GBW x t_eff, so both counts
* change together.
xu1 up dn out vdd vss gf_tristate
xu2 up dn out vdd vss gf_tristate

* C_out, 28.8 pF: keeps the loop stable while the converter's sampling
* capacitor is disconnected, and divides the full-scale ripple. Four units
* stay under the 5625 um2 limit of one MIM plate.
xc1 out vss cap_cmim w=69.28u l=69.28u
xc2 out vss cap_cmim w=69.28u l=69.28u
xc3 out vss cap_cmim w=69.28u l=69.28u
xc4 out vss cap_cmim w=69.28u l=69.28u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
