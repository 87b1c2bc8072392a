* startup: settling after a supply ramp
.include benches/follower.inc
.include benches/at_rest.inc

* cold start, the row's own supply ramp
.param supply_ramp=10u

vsrc src 0 pwl(0 0 10u {vdd/2})

.control
set num_threads=1
save v(out) v(xdut.xbuf.xp)
tran 5n 60u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(xdut.xbuf.xp)
.endc
.end
