* gf_cal stand-in: one sign decision at code 0 from timed sources
* The deck sets t_open, t_az and t_close. It goes once gf_cal lands.
.subckt gf_cal clk rst_n cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sense
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half fb_en short_en az sense_en cal_done vdd vss

* code 0, no half LSB
vt6 trim6 vss 0
vt5 trim5 vss 0
vt4 trim4 vss 0
vt3 trim3 vss 0
vt2 trim2 vss 0
vt1 trim1 vss 0
vt0 trim0 vss 0
vhalf half vss 0
vdone cal_done vss 0

* decision window
vfb fb_en vss pwl(0 0 10u {vdd} {t_open} {vdd} {t_open+5n} 0 {t_close} 0 {t_close+5n} {vdd})
vshort short_en vss pwl(0 0 {t_open} 0 {t_open+5n} {vdd} {t_close} {vdd} {t_close+5n} 0)
vsen sense_en vss pwl(0 0 {t_open} 0 {t_open+5n} {vdd} {t_close} {vdd} {t_close+5n} 0)
vaz az vss pwl(0 0 {t_open} 0 {t_open+5n} {vdd} {t_az} {vdd} {t_az+5n} 0)
.ends
