* gf_cal_sense
.subckt gf_cal_sense out az en sense vdd vss

* local complement
xazb az az_b vdd vss gf_inv

* gated copy of the input inverter
xin out y en vdd vss gf_cal_sense_in

* auto-zero: input shorted to output
* The offset of the copy is stored on C_out, so out rests at its trip point.
xaz out y az az_b vdd vss gf_cal_switch

* second inverter, 0 while en is low
* A copy of the input inverter puts its trip point on the first one's, so the read-out adds
* no offset at out. gf_inv2 tripped about 0.9 mV of out above the auto-zero point.
xinv y sense vdd vss gf_inv_in

* wire loads
cwy y vss 3f
cwazb az_b vss 2f
cwsense sense vss 3f
.ends
