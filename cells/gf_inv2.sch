v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_inv2} 0 -200 0 0 0.5 0.5 {}
T {small gate: light load on s1 for t_d; first-stage gain over 50 keeps its offset small} 240 -100 0 0 0.25 0.25 {}
T {small gate: light load on s1 for t_d} 240 40 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -60 2 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 160 60 2 0 {name=p6 lab=vss}
