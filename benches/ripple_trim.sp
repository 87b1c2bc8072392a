* ripple_trim: output peak-to-peak with a code loaded at reset
.include benches/follower.inc
.include benches/logic.inc
.include benches/trim_code.inc
.include benches/warm_start.inc

* mid level until 42 us, then the high level for 35 us and the low level for 42 us.
* At slow_cold the output creeps for about 35 us after start-up and after the 500 mV
* step from high to low, so each level is measured over its last 10 us only.
vsrc src 0 pwl(0 {vdd/2} 42u {vdd/2} 43u {vdd/2+0.25} 78u {vdd/2+0.25} 79u {vdd/2-0.25} 121u {vdd/2-0.25})

.control
set num_threads=1
save v(out) v(xdut.xbuf.xp)
tran 2n 121u uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(xdut.xbuf.xp)
.endc
.end
