v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_inv_in} 0 -200 0 0 0.5 0.5 {}
T {two 3.5 um2 fingers drawn ABBA with chain n: trip near 0.575 V at 1.2 V} 440 -100 0 0 0.25 0.25 {}
T {two 3.5 um2 fingers drawn ABBA with chain n: 7 um2, offset against C_in and tau_x} 440 40 0 0 0.25 0.25 {}
T {longest L: low Miller C per um2, about 2.4 uA crowbar at trip} 440 65 0 0 0.25 0.25 {}
N 120 -30 120 0 {lab=y}
N 120 0 120 30 {lab=y}
N 120 0 240 0 {lab=y}
N 60 -60 80 -60 {lab=a}
N 60 60 80 60 {lab=a}
N 60 -60 60 0 {lab=a}
N 60 0 60 60 {lab=a}
N 0 0 60 0 {lab=a}
N 120 -120 120 -90 {lab=vdd}
N 120 90 120 120 {lab=vss}
N 120 -60 160 -60 {lab=vdd}
N 120 60 160 60 {lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 240 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 120 -120 3 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 120 120 1 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 w=1.05u l=3.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 w=0.42u l=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -60 2 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 160 60 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -60 0 0 {name=M4 w=1.05u l=3.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=M3 w=0.42u l=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -60 0 0 {name=p7 lab=a}
C {devices/lab_pin.sym} 320 60 0 0 {name=p8 lab=a}
C {devices/lab_pin.sym} 360 -90 2 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 360 -60 2 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 360 -30 2 0 {name=p11 lab=y}
C {devices/lab_pin.sym} 360 30 2 0 {name=p12 lab=y}
C {devices/lab_pin.sym} 360 60 2 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} 360 90 2 0 {name=p14 lab=vss}
