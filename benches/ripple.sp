* ripple: output peak-to-peak at VDD/2 and at both full-scale ends
.include benches/follower.inc

* mid, high and low levels, 30 us each
vsrc src 0 pwl(0 0 10u {vdd/2} 40u {vdd/2} 41u {vdd/2+0.25} 70u {vdd/2+0.25} 71u {vdd/2-0.25} 100u {vdd/2-0.25})

.control
set num_threads=1
save v(out) v(xdut.xp)
tran 2n 100u uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(xdut.xp)
.endc
.end
