* gf_cm_extractor
.subckt gf_cm_extractor p pb n nb cmp vdd vss

* decoder
xup p n up vdd vss gf_nor2
xdn pb nb dn vdd vss gf_nor2

* One unit gives I_cm of about 1.3 uA, at least 2.5 times the network's
* full-swing current into cmp at every corner
xu1 up dn cmp vdd vss gf_tristate

* C_cmp, 2 pF MIM: sets the slope of xp, and with it Gm, for PM near 65 deg
* with the load disconnected
xc cmp vss cap_cmim w=36.6u l=36.6u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
