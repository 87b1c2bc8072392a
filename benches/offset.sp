* offset: input offset at VDD/2, one mismatch sample a run
.include benches/follower.inc
.include benches/logic.inc
.include benches/at_rest.inc
.include benches/warm_start.inc

vsrc src 0 {vdd/2}

.control
set num_threads=1
save v(src) v(out) v(xdut.xbuf.xp)
tran 5n 22u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(src) v(out) v(xdut.xbuf.xp)
.endc
.end
