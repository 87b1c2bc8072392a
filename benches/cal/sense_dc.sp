* sense_dc: trip points and gain of gf_cal_sense with the auto-zero open
.include spice/gf_cal_sense.spice
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vaz az 0 0
vout out 0 0.575
xsense out az en sense vdd vss gf_cal_sense

.control
set num_threads=1
dc vout 0.5 0.65 0.05m
let y = v(xsense.y)
let gain = -deriv(y)
meas dc trip_first_v when y=v(out)
meas dc trip_sense_v when v(sense)={vdd/2}
meas dc gain_first max gain
let d = (trip_sense_v - trip_first_v) * 1000
echo offset_referred_mv = "$&d"
op
print i(vdd)
alter ven dc = 0
op
print v(sense) v(xsense.y) v(xsense.xin.foot) i(vdd) i(vout)
.endc
.end
