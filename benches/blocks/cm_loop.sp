* cm_loop: CM-loop block with out held, differential input staircase
.include benches/blocks/loop_block.inc

* supply ramp
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0

* inputs at VDD/2 +- vD/2, vD = 0, +-0.2, +-0.5, +-1, +-2, +-5, +-10 mV, 15 us a level, 0.5 us edges
vinp srcp 0 pwl(0 0 2u {vdd/2}
+ 19u {vdd/2} 19.5u {vdd/2+0.1m} 34u {vdd/2+0.1m} 34.5u {vdd/2-0.1m}
+ 49u {vdd/2-0.1m} 49.5u {vdd/2+0.25m} 64u {vdd/2+0.25m} 64.5u {vdd/2-0.25m}
+ 79u {vdd/2-0.25m} 79.5u {vdd/2+0.5m} 94u {vdd/2+0.5m} 94.5u {vdd/2-0.5m}
+ 109u {vdd/2-0.5m} 109.5u {vdd/2+1m} 124u {vdd/2+1m} 124.5u {vdd/2-1m}
+ 139u {vdd/2-1m} 139.5u {vdd/2+2.5m} 154u {vdd/2+2.5m} 154.5u {vdd/2-2.5m}
+ 169u {vdd/2-2.5m} 169.5u {vdd/2+5m} 184u {vdd/2+5m} 184.5u {vdd/2-5m})
vinn srcn 0 pwl(0 0 2u {vdd/2}
+ 19u {vdd/2} 19.5u {vdd/2-0.1m} 34u {vdd/2-0.1m} 34.5u {vdd/2+0.1m}
+ 49u {vdd/2+0.1m} 49.5u {vdd/2-0.25m} 64u {vdd/2-0.25m} 64.5u {vdd/2+0.25m}
+ 79u {vdd/2+0.25m} 79.5u {vdd/2-0.5m} 94u {vdd/2-0.5m} 94.5u {vdd/2+0.5m}
+ 109u {vdd/2+0.5m} 109.5u {vdd/2-1m} 124u {vdd/2-1m} 124.5u {vdd/2+1m}
+ 139u {vdd/2+1m} 139.5u {vdd/2-2.5m} 154u {vdd/2-2.5m} 154.5u {vdd/2+2.5m}
+ 169u {vdd/2+2.5m} 169.5u {vdd/2-5m} 184u {vdd/2-5m} 184.5u {vdd/2+5m})
rinp srcp inp 10k
rinn srcn inn 10k

* block with the CM loop closed
xblk inp inn cmp cmp out vdd vss loop_block

* out held at VDD/2 with its load
vout held 0 pwl(0 0 2u {vdd/2})
rout out held 1k
cout out 0 20p

* second CM extractor, off, then 00 (charge) from 6 us, off from 10 us, 11 (discharge) from 12 us to 16 us
vdp dp 0 pwl(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0)
vdpb dpb 0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd})
vdn dn 0 pwl(0 0 2u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd})
vdnb dnb 0 pwl(0 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0)
xip dp xp_ vdd vss gf_inv
xipb dpb xpb_ vdd vss gf_inv
xin dn xn_ vdd vss gf_inv
xinb dnb xnb_ vdd vss gf_inv
xcmx xp_ xpb_ xn_ xnb_ cmx vdd vss gf_cm_extractor
vcmx cmxh 0 pwl(0 0 2u {vdd/2})
rcmx cmx cmxh 100

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(xblk.xp) i(vout) i(vcmx)
tran 10n 199u uic
set wr_singlescale
set wr_vecnames
wrdata cm_loop.txt v(inp) v(inn) v(cmp) v(xblk.xp) i(vout) i(vcmx)
.endc
.end
