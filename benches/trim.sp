* trim: offset at seven trim codes in one transient
.include benches/follower_core.inc

* input at mid-supply
vsrc src 0 pwl(0 0 10u {vdd/2})

* Code 0 through start-up until 34 us, +1 with half until 41 us, +1 until
* 48 us, +31 until 68 us, +32 until 75 us, +63 until 95 us and -63 until
* 120 us. Each is read over its last 5 us. A jump of 30 codes or more gets
* 20 us and the jump across the whole range 25 us, so that the 5 us window
* starts five loop time constants or more after it at slow_cold.
vtrim6 trim6 0 pwl(0 0 95u 0 95.01u {vdd})
vtrim5 trim5 0 pwl(0 0 68u 0 68.01u {vdd})
vtrim4 trim4 0 pwl(0 0 48u 0 48.01u {vdd} 68u {vdd} 68.01u 0 75u 0 75.01u {vdd})
vtrim3 trim3 0 pwl(0 0 48u 0 48.01u {vdd} 68u {vdd} 68.01u 0 75u 0 75.01u {vdd})
vtrim2 trim2 0 pwl(0 0 48u 0 48.01u {vdd} 68u {vdd} 68.01u 0 75u 0 75.01u {vdd})
vtrim1 trim1 0 pwl(0 0 48u 0 48.01u {vdd} 68u {vdd} 68.01u 0 75u 0 75.01u {vdd})
vtrim0 trim0 0 pwl(0 0 34u 0 34.01u {vdd} 68u {vdd} 68.01u 0 75u 0 75.01u {vdd})
vhalf half 0 pwl(0 0 34u 0 34.01u {vdd} 41u {vdd} 41.01u 0)

.control
set num_threads=1
save v(src) v(out) v(xdut.xbuf.xp)
tran 5n 120u 0 1.5n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(src) v(out) v(xdut.xbuf.xp)
.endc
.end
