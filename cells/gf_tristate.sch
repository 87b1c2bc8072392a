v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_tristate} -200 -280 0 0 0.5 0.5 {}
T {~25 kOhm degeneration, I x Rs ~33 mV} 240 -165 0 0 0.25 0.25 {}
T {3.75 um channel: ~1.3 uA unit at 1.2 V, small channel charge} 240 -75 0 0 0.25 0.25 {}
T {three 5 um in series: ~1.3 uA unit at 1.2 V} 240 135 0 0 0.25 0.25 {}
T {15 um in three, under the kit's 10 um limit} 240 160 0 0 0.25 0.25 {}
T {~25 kOhm degeneration, I x Rs ~33 mV} 240 315 0 0 0.25 0.25 {}
N -200 -60 -140 -60 {lab=up}
N -60 -60 0 -60 {lab=upb}
N 0 -60 60 -60 {lab=upb}
N -100 -120 -100 -100 {lab=vdd}
N -100 -20 -100 0 {lab=vss}
N 100 -210 100 -180 {lab=vdd}
N 100 -120 100 -90 {lab=sp}
N 100 -30 100 0 {lab=y}
N 100 0 100 30 {lab=y}
N 100 0 200 0 {lab=y}
N -200 60 60 60 {lab=dn}
N 100 90 100 120 {lab=pd1}
N 100 180 100 210 {lab=pd2}
N 100 270 100 300 {lab=sn}
N 100 360 100 390 {lab=vss}
N 60 60 60 150 {lab=dn}
N 60 150 60 240 {lab=dn}
N 100 -60 140 -60 {lab=vdd}
N 100 60 140 60 {lab=vss}
N 100 150 140 150 {lab=vss}
N 100 240 140 240 {lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=dn}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 100 -210 3 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 390 1 0 {name=p5 lab=vss}
C {gf_inv.sym} -100 -60 0 0 {name=x1}
C {sg13g2_pr/rhigh.sym} 100 -150 0 0 {name=R1 w=0.5u l=8.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=M2 w=0.15u l=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M1 w=0.15u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 150 0 0 {name=M3 w=0.15u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 240 0 0 {name=M4 w=0.15u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 100 330 0 0 {name=R2 w=0.5u l=8.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -120 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} -100 0 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 140 -60 2 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 140 60 2 0 {name=p9 lab=vss}
C {devices/lab_pin.sym} 140 150 2 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} 140 240 2 0 {name=p14 lab=vss}
C {devices/lab_wire.sym} 0 -60 0 0 {name=p10 lab=upb}
C {devices/lab_pin.sym} 100 -120 0 0 {name=p11 lab=sp}
C {devices/lab_pin.sym} 100 120 0 0 {name=p15 lab=pd1}
C {devices/lab_pin.sym} 100 210 0 0 {name=p16 lab=pd2}
C {devices/lab_pin.sym} 100 300 0 0 {name=p12 lab=sn}
