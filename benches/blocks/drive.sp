* drive: output stage current against the output level, up and down states
.include spice/gf_output_stage.spice

* supply ramp
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0

* decoder inputs through inverters, 1 ns edges, each level gets up from 0.1 us to 0.9 us and down
* from 1.1 us to 1.9 us of its 2 us; the idle-high sources ride on vdd, so they follow its ramp
vdp dp vdd pulse(0 {-vdd} 4.1u 1n 1n 0.8u 2u)
vdpb dpb 0 pulse(0 {vdd} 4.1u 1n 1n 0.8u 2u)
vdn dn vdd pulse(0 {-vdd} 5.1u 1n 1n 0.8u 2u)
vdnb dnb 0 pulse(0 {vdd} 5.1u 1n 1n 0.8u 2u)
xip dp p vdd vss gf_inv
xipb dpb pb vdd vss gf_inv
xin dn n vdd vss gf_inv
xinb dnb nb vdd vss gf_inv

* stage under test
xout p pb n nb out vdd vss gf_output_stage

* out held at 0.25, 0.375, 0.5, 0.625, 0.75 x VDD, then VDD/2 - 250 mV and VDD/2 + 250 mV, 2 us each from 4 us
vout held 0 pwl(0 0 2u {0.25*vdd}
+ 5.98u {0.25*vdd} 6.02u {0.375*vdd} 7.98u {0.375*vdd} 8.02u {0.5*vdd}
+ 9.98u {0.5*vdd} 10.02u {0.625*vdd} 11.98u {0.625*vdd} 12.02u {0.75*vdd}
+ 13.98u {0.75*vdd} 14.02u {vdd/2-0.25} 15.98u {vdd/2-0.25} 16.02u {vdd/2+0.25})
rout out held 100
cout out 0 20p

.control
set num_threads=1
save v(out) i(vout)
tran 2n 18u uic
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(out) i(vout)
.endc
.end
