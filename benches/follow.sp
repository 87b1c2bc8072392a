* follow: start-up, VDD/2 window and four DC levels in one transient
.include benches/follower.inc
.include benches/logic_idle.inc
.include benches/at_rest.inc

* cold start, the startup row's own supply ramp
.param supply_ramp=10u

* VDD/2 until 50 us, then +250, +100, -100 and -250 mV for 35 to 36 us each, 1 us edges
vsrc src 0 pwl(0 0 10u {vdd/2} 50u {vdd/2} 51u {vdd/2+0.25} 86u {vdd/2+0.25} 87u {vdd/2+0.1}
+ 121u {vdd/2+0.1} 122u {vdd/2-0.1} 156u {vdd/2-0.1} 157u {vdd/2-0.25} 192u {vdd/2-0.25})

.control
set num_threads=1
save v(src) v(inp) v(out) v(xdut.xbuf.xp) i(vdd) v(vdd)
tran 5n 192u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata follow.txt v(src) v(inp) v(out) v(xdut.xbuf.xp) i(vdd) v(vdd)
.endc
.end
