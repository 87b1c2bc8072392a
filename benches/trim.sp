* trim: offset at seven trim codes in one transient
.include benches/follower_core.inc

* input at mid-supply
vsrc src 0 pwl(0 0 10u {vdd/2})

* Code -63 through start-up until 34 us, then 0 until 45 us, +1 with half until
* 52 us, +1 until 59 us, +32 until 70 us, +31 until 77 us and +63 until 88 us.
* Each is read over its last 5 us, three limit cycles at slow_cold. A change of
* 30 codes or more gets 11 us, and +32 comes before +31, so that what is left of
* the settling after the jump makes the carry step read small rather than large.
vtrim6 trim6 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0)
vtrim5 trim5 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 59u 0 59.01u {vdd} 70u {vdd} 70.01u 0 77u 0 77.01u {vdd})
vtrim4 trim4 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 70u 0 70.01u {vdd})
vtrim3 trim3 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 70u 0 70.01u {vdd})
vtrim2 trim2 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 70u 0 70.01u {vdd})
vtrim1 trim1 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 70u 0 70.01u {vdd})
vtrim0 trim0 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 45u 0 45.01u {vdd} 59u {vdd} 59.01u 0 70u 0 70.01u {vdd})
vhalf half 0 pwl(0 0 10u 0 45u 0 45.01u {vdd} 52u {vdd} 52.01u 0)

* The 1.5 ns step ceiling passes a "timestep too small" that the 2 ns ceiling
* met at slow_cold, see the design notes.
.control
set num_threads=1
save v(src) v(out) v(xdut.xp)
tran 5n 88u 0 1.5n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(src) v(out) v(xdut.xp)
.endc
.end
