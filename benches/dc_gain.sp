* dc_gain: two-level loop gain
.include benches/follower.inc
.include benches/at_rest.inc
.include benches/warm_start.inc

* VDD/2 - 100 mV until 50 us, then VDD/2 + 100 mV for 35 us. At slow_cold vD at the
* low level creeps by tens of uV for about 40 us after start-up, enough to move the gain
* by 0.1 dB, so the low level runs longer than the high one.
vsrc src 0 pwl(0 {vdd/2-0.1} 50u {vdd/2-0.1} 51u {vdd/2+0.1} 86u {vdd/2+0.1})

.control
set num_threads=1
save v(inp) v(out) v(xdut.xbuf.xp)
tran 5n 86u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata dc_gain.txt v(inp) v(out) v(xdut.xbuf.xp)
.endc
.end
