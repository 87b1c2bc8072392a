* rest_plain: the same figures for the follower without the calibration front end
.include benches/follower.inc

vsrc src 0 pwl(0 0 10u {vdd/2})

.control
set num_threads=1
save v(src) v(out) i(vdd) v(vdd) v(xdut.xp)
tran 5n 60u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata rest.txt v(src) v(out) i(vdd) v(vdd) v(xdut.xp)
.endc
.end
