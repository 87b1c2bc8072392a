* ripple at trim code -63: output peak-to-peak at VDD/2 and at both full-scale ends
.include benches/follower_core.inc

* trim code -63, raised with the supply
vtrim6 trim6 0 pwl(0 0 10u {vdd})
vtrim5 trim5 0 pwl(0 0 10u {vdd})
vtrim4 trim4 0 pwl(0 0 10u {vdd})
vtrim3 trim3 0 pwl(0 0 10u {vdd})
vtrim2 trim2 0 pwl(0 0 10u {vdd})
vtrim1 trim1 0 pwl(0 0 10u {vdd})
vtrim0 trim0 0 pwl(0 0 10u {vdd})
vhalf half 0 0

* mid level until 52 us, then the high level for 35 us and the low level for 42 us.
* At slow_cold the output creeps for about 35 us after start-up and after the 500 mV
* step from high to low, so each level is measured over its last 10 us only.
vsrc src 0 pwl(0 0 10u {vdd/2} 52u {vdd/2} 53u {vdd/2+0.25} 88u {vdd/2+0.25} 89u {vdd/2-0.25} 131u {vdd/2-0.25})

.control
set num_threads=1
save v(out) v(xdut.xp)
tran 2n 131u uic
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(out) v(xdut.xp)
.endc
.end
