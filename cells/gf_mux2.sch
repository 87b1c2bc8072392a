v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_mux2} -200 -280 0 0 0.5 0.5 {}
T {a to y while s is low, gf_inv's devices} 160 -65 0 0 0.25 0.25 {}
T {b to y while s is high} 160 115 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 180 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -300 240 0 0 {name=p4 lab=sb}
C {devices/opin.sym} 300 0 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l8 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=sb}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=a}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l16 lab=b}
C {devices/lab_pin.sym} 20 150 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 20 120 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=b}
C {devices/lab_pin.sym} 220 90 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 180 120 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} 220 120 0 0 {name=l23 lab=vdd}
