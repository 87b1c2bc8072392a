v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_nor2} 0 -280 0 0 0.5 0.5 {}
T {series stack 4 um wide: rise as fast as fall, so short pulses keep their width (dead zone)} 200 -180 0 0 0.25 0.25 {}
T {series stack 4 um wide: rise as fast as fall} 200 -90 0 0 0.25 0.25 {}
T {minimum length: fast decode} 340 40 0 0 0.25 0.25 {}
N 120 -200 120 -170 {lab=vdd}
N 120 -110 120 -80 {lab=mid}
N 120 -20 120 20 {lab=y}
N 120 20 280 20 {lab=y}
N 280 20 340 20 {lab=y}
N 120 80 120 110 {lab=vss}
N 280 80 280 110 {lab=vss}
N 120 110 200 110 {lab=vss}
N 200 110 280 110 {lab=vss}
N 200 110 200 140 {lab=vss}
N 0 -140 80 -140 {lab=a}
N 0 -50 80 -50 {lab=b}
N 60 50 80 50 {lab=a}
N 210 50 240 50 {lab=b}
N 120 -140 160 -140 {lab=vdd}
N 120 -50 160 -50 {lab=vdd}
N 120 50 150 50 {lab=vss}
N 280 50 310 50 {lab=vss}
C {devices/ipin.sym} 0 -140 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 -50 0 0 {name=p2 lab=b}
C {devices/opin.sym} 340 20 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 120 -200 3 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 200 140 1 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 50 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 50 0 0 {name=p6 lab=a}
C {devices/lab_pin.sym} 210 50 0 0 {name=p7 lab=b}
C {devices/lab_pin.sym} 160 -140 2 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 160 -50 2 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 150 50 2 0 {name=p10 lab=vss}
C {devices/lab_pin.sym} 310 50 2 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} 120 -110 0 0 {name=p12 lab=mid}
