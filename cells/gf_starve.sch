v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_starve} -200 -280 0 0 0.5 0.5 {}
T {1 um: recharges a full bank within a few percent of its slow edge} 160 -125 0 0 0.25 0.25 {}
T {switch only: the stack below sets the current} 160 -5 0 0 0.25 0.25 {}
T {gf_tristate's pull-down stack, three 0.15 um fingers: three units} 160 115 0 0 0.25 0.25 {}
T {gate on vdd, as the driver's stack when on: tracks I_cm} 160 235 0 0 0.25 0.25 {}
T {gf_tristate's degeneration, one a unit} 180 475 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 300 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=t}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 w=0.45u l=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l13 lab=t}
C {devices/lab_pin.sym} 20 150 0 0 {name=l14 lab=t1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 w=0.45u l=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=t1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l18 lab=t2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M5 w=0.45u l=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=t2}
C {devices/lab_pin.sym} 20 390 0 0 {name=l22 lab=sn}
C {devices/lab_pin.sym} -20 360 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rhigh.sym} 20 480 0 0 {name=R1 w=0.5u l=8.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l25 lab=sn}
C {devices/lab_pin.sym} 20 510 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rhigh.sym} 220 480 0 0 {name=R2 w=0.5u l=8.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l27 lab=sn}
C {devices/lab_pin.sym} 220 510 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} 420 480 0 0 {name=R3 w=0.5u l=8.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l29 lab=sn}
C {devices/lab_pin.sym} 420 510 0 0 {name=l30 lab=vss}
