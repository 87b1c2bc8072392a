* trim: offset at seven trim codes in one transient
.include benches/follower_core.inc

* input at mid-supply
vsrc src 0 pwl(0 0 10u {vdd/2})

* Code 0 through start-up until 50 us, +1 with half until 57 us, +1 until
* 64 us, +31 until 84 us, +32 until 91 us, +63 until 111 us and -63 until
* 136 us. Each is read over its last 5 us. At slow_cold the output creeps for
* about 35 us after start-up, so code 0 is read from 45 us. A jump of 30
* codes or more gets 20 us and the jump across the whole range 25 us, so that
* the 5 us window starts five loop time constants or more after it.
vtrim6 trim6 0 pwl(0 0 111u 0 111.01u {vdd})
vtrim5 trim5 0 pwl(0 0 84u 0 84.01u {vdd})
vtrim4 trim4 0 pwl(0 0 64u 0 64.01u {vdd} 84u {vdd} 84.01u 0 91u 0 91.01u {vdd})
vtrim3 trim3 0 pwl(0 0 64u 0 64.01u {vdd} 84u {vdd} 84.01u 0 91u 0 91.01u {vdd})
vtrim2 trim2 0 pwl(0 0 64u 0 64.01u {vdd} 84u {vdd} 84.01u 0 91u 0 91.01u {vdd})
vtrim1 trim1 0 pwl(0 0 64u 0 64.01u {vdd} 84u {vdd} 84.01u 0 91u 0 91.01u {vdd})
vtrim0 trim0 0 pwl(0 0 50u 0 50.01u {vdd} 84u {vdd} 84.01u 0 91u 0 91.01u {vdd})
vhalf half 0 pwl(0 0 50u 0 50.01u {vdd} 57u {vdd} 57.01u 0)

* 1 ns step ceiling: at 1.5 ns the run stopped with "timestep too small" at tt
* 1.32 V on the extracted buffer (doc/design_notes.md)
.control
set num_threads=1
save v(src) v(out) v(xdut.xbuf.xp)
tran 5n 136u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(src) v(out) v(xdut.xbuf.xp)
.endc
.end
