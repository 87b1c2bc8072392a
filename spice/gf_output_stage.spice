* gf_output_stage
.subckt gf_output_stage p pb n nb out vdd vss

* decoder
xup pb n up vdd vss gf_nor2
xdn p nb dn vdd vss gf_nor2

* Six units give I_drive for PM near 71 deg with the 20 pF load disconnected and
* near 77 deg with it connected. The ratio to the CM extractor's two units sets
* GBW x t_eff, so both counts change together.
xu1 up dn out vdd vss gf_tristate
xu2 up dn out vdd vss gf_tristate
xu3 up dn out vdd vss gf_tristate
xu4 up dn out vdd vss gf_tristate
xu5 up dn out vdd vss gf_tristate
xu6 up dn out vdd vss gf_tristate

* C_out, four 9.6 pF MIM units: keeps the loop stable while the converter's
* sampling capacitor is disconnected, and divides the full-scale ripple
xc1 out vss cap_cmim w=80u l=80u
xc2 out vss cap_cmim w=80u l=80u
xc3 out vss cap_cmim w=80u l=80u
xc4 out vss cap_cmim w=80u l=80u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
