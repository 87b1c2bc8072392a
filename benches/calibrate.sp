* calibrate: the whole sequence with gf_cal in the loop, one mismatch sample a run
.include benches/follower.inc
.include benches/logic.inc

.param supply_ramp=10u
vsrc src 0 pwl(0 0 10u {vdd/2})

* reset through the supply ramp, then one request after start-up
vrst rst_n 0 pwl(0 0 10u 0 10.1u {vdd})
vcal cal 0 pwl(0 0 30u 0 30.1u {vdd} 35u {vdd} 35.1u 0)
vtrim_load trim_load 0 0
vtrim_in6 trim_in6 0 0
vtrim_in5 trim_in5 0 0
vtrim_in4 trim_in4 0 0
vtrim_in3 trim_in3 0 0
vtrim_in2 trim_in2 0 0
vtrim_in1 trim_in1 0 0
vtrim_in0 trim_in0 0 0

.control
set num_threads=1
save v(vdd) v(src) v(out) v(cal) v(cal_done) v(xdut.xbuf.xp) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5n 420u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(vdd) v(src) v(out) v(cal) v(cal_done) v(xdut.xbuf.xp) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
