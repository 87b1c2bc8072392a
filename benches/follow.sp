* follow: tracking error at three DC levels
.include benches/follower.inc
.include benches/at_rest.inc
.include benches/warm_start.inc

* mid level until 40 us, high level for 35 us, low level for 40 us, 1 us edges
vsrc src 0 pwl(0 {vdd/2} 40u {vdd/2} 41u {vdd/2+0.25} 76u {vdd/2+0.25} 77u {vdd/2-0.25} 117u {vdd/2-0.25})

.control
set num_threads=1
save v(src) v(inp) v(out) v(xdut.xbuf.xp)
tran 5n 117u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata follow.txt v(src) v(inp) v(out) v(xdut.xbuf.xp)
.endc
.end
