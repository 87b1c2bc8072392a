* rest: supply power and follow error at VDD/2 with the calibration front end idle
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include benches/cal/standin_gf_buffer.spice
.include benches/cal/standin_gf_cal.spice
.include spice/gf_cal_sense.spice
.include spice/gf_follower.spice

* no decision inside the run
.param offset=0 t_open=1 t_az=2 t_close=3

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* source impedance and load
vsrc src 0 pwl(0 0 10u {vdd/2})
rsrc src inp 10k
cload out 0 20p

* follower with the control inputs idle
xdut inp out vss vss vss vss vss vss vss vss vss vdd cal_done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss gf_follower

.control
set num_threads=1
save v(src) v(out) i(vdd) v(vdd) v(xdut.xbuf.xp) v(xdut.sense)
tran 5n 60u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata rest.txt v(src) v(out) i(vdd) v(vdd) v(xdut.xbuf.xp) v(xdut.sense)
.endc
.end
