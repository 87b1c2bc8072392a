* decision: one sign decision of the calibration front end at code 0
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include benches/cal/standin_gf_buffer.spice
.include benches/cal/standin_gf_cal.spice
.include spice/gf_cal_sense.spice
.include spice/gf_follower.spice

* input level from VDD/2, input offset of the buffer, and the decision window
.param level=0 offset=0
.param t_open=45u t_az=59.4u t_close=89u

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* source impedance and load
vsrc src 0 pwl(0 0 10u {vdd/2+level})
rsrc src inp 10k
cload out 0 20p

* follower with the control inputs idle
xdut inp out vss vss vss vss vss vss vss vss vss vdd cal_done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss gf_follower

.control
set num_threads=1
save v(src) v(xdut.xbuf.inpx) v(inp) v(out) v(xdut.clk) v(xdut.sense) v(xdut.az) v(xdut.fb_en) i(vdd)
tran 5n 106u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(src) v(xdut.xbuf.inpx) v(inp) v(out) v(xdut.clk) v(xdut.sense) v(xdut.az) v(xdut.fb_en) i(vdd)
.endc
.end
