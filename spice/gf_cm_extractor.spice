* gf_cm_extractor
.subckt gf_cm_extractor p pb n nb cmp vdd vss

* decoder
xup p n up vdd vss gf_nor2
xdn pb nb dn vdd vss gf_nor2

* Two units give I_cm of about 1.4 uA, at least 2.5 times the network's
* full-swing current into cmp at every corner
xu1 up dn cmp vdd vss gf_tristate
xu2 up dn cmp vdd vss gf_tristate

* C_cmp, 5 pF MIM
xc cmp vss cap_cmim w=57.7u l=57.7u

* wire loads
cwu up vss 5f
cwd dn vss 5f
.ends
