v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_cal_switch} 0 -200 0 0 0.5 0.5 {}
T {nMOS 2 um and pMOS 4 um at 0.13 um: 2.3 kOhm at VDD/2 and 0.8 to 1 kOhm at the full-scale ends (tt),
under 0.1 % of the 2.74 MOhm leg in series. The feedback and short switches carry the same leg current
at the same level, so their drops cancel in the decision} 0 -150 0 0 0.2 0.2 {}
T {minimum length: about 1 fC of channel charge at opening, tens of uV on the 38.4 pF at out,
and a kick on inn that the 2.74 MOhm leg drains within the first cycles of the auto-zero} 0 -95 0 0 0.2 0.2 {}
T {off leakage 1 pA at 0.3 V across (10 pA at fast_hot): well under 1 uV at the network} 0 -55 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=p7 lab=en}
C {devices/lab_pin.sym} 220 30 2 0 {name=p8 lab=a}
C {devices/lab_pin.sym} 220 90 2 0 {name=p9 lab=b}
C {devices/lab_pin.sym} 220 60 2 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=p11 lab=en_b}
C {devices/lab_pin.sym} 420 30 2 0 {name=p12 lab=a}
C {devices/lab_pin.sym} 420 90 2 0 {name=p13 lab=b}
C {devices/lab_pin.sym} 420 60 2 0 {name=p14 lab=vdd}
