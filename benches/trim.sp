* trim: offset at seven trim codes in one transient
.include benches/follower_core.inc

* input at mid-supply
vsrc src 0 pwl(0 0 10u {vdd/2})

* Code -63 through start-up until 34 us, then 0 until 44 us, +1 with half until
* 50 us, +1 until 56 us, +32 until 66 us, +31 until 72 us and +63 until 82 us.
* Each is read over its last 4 us. A change of 30 codes or more gets 10 us, and
* +32 comes before +31, so that what is left of the settling after the jump
* makes the carry step read small rather than large.
vtrim6 trim6 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0)
vtrim5 trim5 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 56u 0 56.01u {vdd} 66u {vdd} 66.01u 0 72u 0 72.01u {vdd})
vtrim4 trim4 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 66u 0 66.01u {vdd})
vtrim3 trim3 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 66u 0 66.01u {vdd})
vtrim2 trim2 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 66u 0 66.01u {vdd})
vtrim1 trim1 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 66u 0 66.01u {vdd})
vtrim0 trim0 0 pwl(0 0 10u {vdd} 34u {vdd} 34.01u 0 44u 0 44.01u {vdd} 56u {vdd} 56.01u 0 66u 0 66.01u {vdd})
vhalf half 0 pwl(0 0 10u 0 44u 0 44.01u {vdd} 50u {vdd} 50.01u 0)

.control
set num_threads=1
save v(src) v(out) v(xdut.xp)
tran 5n 82u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(src) v(out) v(xdut.xp)
.endc
.end
