* gf_cm_extractor
.subckt gf_cm_extractor p pb n nb cmp vdd vss

* decoder
xup p n up vdd vss gf_nor2
xdn pb nb dn vdd vss gf_nor2

* Two units keep the limit cycle's pulses near an even split at full scale,
* where the network's current into cmp is largest (ss, 70 C, rhigh bcs)
xu1 up dn cmp vdd vss gf_tristate
xu2 up dn cmp vdd vss gf_tristate

* C_cmp, 3.75 pF MIM: sets the slope of xp and with it Gm, balanced between
* the loop gain at rhigh bcs and the margin without the load at rhigh wcs
xc cmp vss cap_cmim w=50u l=50u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
