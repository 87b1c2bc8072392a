* power_buffer: supply power of the buffer alone at VDD/2, code 0
.include benches/follower_core.inc
.include benches/code_zero.inc
.include benches/warm_start.inc

vsrc src 0 {vdd/2}

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.xbuf.xp)
tran 5n 50u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vdd) v(vdd) v(xdut.xbuf.xp)
.endc
.end
