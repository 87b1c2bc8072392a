* follow: tracking error at three DC levels
.include benches/follower.inc
.include benches/at_rest.inc

* mid level until 50 us, high level for 35 us, low level for 40 us, 1 us edges
vsrc src 0 pwl(0 0 10u {vdd/2} 50u {vdd/2} 51u {vdd/2+0.25} 86u {vdd/2+0.25} 87u {vdd/2-0.25} 127u {vdd/2-0.25})

.control
set num_threads=1
save v(src) v(inp) v(out) v(xdut.xbuf.xp)
tran 5n 127u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata follow.txt v(src) v(inp) v(out) v(xdut.xbuf.xp)
.endc
.end
