* follow: tracking error at three DC levels
.include benches/follower.inc

* mid, high and low levels, 60 us each, 1 us edges
vsrc src 0 pwl(0 0 10u {vdd/2} 70u {vdd/2} 71u {vdd/2+0.25} 130u {vdd/2+0.25} 131u {vdd/2-0.25} 190u {vdd/2-0.25})

.control
set num_threads=1
save v(src) v(inp) v(out) v(xdut.xp)
tran 5n 190u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata follow.txt v(src) v(inp) v(out) v(xdut.xp)
.endc
.end
