* ripple: output peak-to-peak at VDD/2 and at both full-scale ends
.include benches/follower.inc

* mid level until 60 us, then the two full-scale levels for 45 us each. Start-up
* settles near 30 us and the 500 mV step from high to low slews for about 12 us at
* slow_cold, so each level is measured over its last 15 us only.
vsrc src 0 pwl(0 0 10u {vdd/2} 60u {vdd/2} 61u {vdd/2+0.25} 105u {vdd/2+0.25} 106u {vdd/2-0.25} 150u {vdd/2-0.25})

.control
set num_threads=1
save v(out) v(xdut.xp)
tran 2n 150u uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(xdut.xp)
.endc
.end
