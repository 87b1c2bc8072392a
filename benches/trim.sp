* trim: offset at seven trim codes in one transient
.include benches/follower_core.inc
.include benches/warm_start.inc

* input at mid-supply
vsrc src 0 {vdd/2}

* Code 0 through start-up until 40 us, +1 with half until 47 us, +1 until
* 54 us, +31 until 74 us, +32 until 81 us, +63 until 101 us and -63 until
* 126 us. Each is read over its last 5 us. At slow_cold the output creeps for
* about 25 us after the warm start, so code 0 is read from 35 us. A jump of 30
* codes or more gets 20 us and the jump across the whole range 25 us, so that
* the 5 us window starts five loop time constants or more after it.
vtrim6 trim6 0 pwl(0 0 101u 0 101.01u {vdd})
vtrim5 trim5 0 pwl(0 0 74u 0 74.01u {vdd})
vtrim4 trim4 0 pwl(0 0 54u 0 54.01u {vdd} 74u {vdd} 74.01u 0 81u 0 81.01u {vdd})
vtrim3 trim3 0 pwl(0 0 54u 0 54.01u {vdd} 74u {vdd} 74.01u 0 81u 0 81.01u {vdd})
vtrim2 trim2 0 pwl(0 0 54u 0 54.01u {vdd} 74u {vdd} 74.01u 0 81u 0 81.01u {vdd})
vtrim1 trim1 0 pwl(0 0 54u 0 54.01u {vdd} 74u {vdd} 74.01u 0 81u 0 81.01u {vdd})
vtrim0 trim0 0 pwl(0 0 40u 0 40.01u {vdd} 74u {vdd} 74.01u 0 81u 0 81.01u {vdd})
vhalf half 0 pwl(0 0 40u 0 40.01u {vdd} 47u {vdd} 47.01u 0)

* 1 ns step ceiling: at 1.5 ns the run stopped with "timestep too small" at tt
* 1.32 V on the extracted buffer (doc/design_notes.md)
.control
set num_threads=1
save v(src) v(out) v(xdut.xbuf.xp)
tran 5n 126u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(src) v(out) v(xdut.xbuf.xp)
.endc
.end
