* dc_gain: two-level loop gain
.include benches/follower.inc

* VDD/2 - 100 mV, then VDD/2 + 100 mV, 60 us each
vsrc src 0 pwl(0 0 10u {vdd/2-0.1} 70u {vdd/2-0.1} 71u {vdd/2+0.1} 130u {vdd/2+0.1})

.control
set num_threads=1
save v(inp) v(out) v(xdut.xp)
tran 5n 130u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata dc_gain.txt v(inp) v(out) v(xdut.xp)
.endc
.end
