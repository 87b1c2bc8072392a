v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_cal_sense_in} 0 -200 0 0 0.5 0.5 {}
T {M1 to M4 as in gf_inv_in, so that the auto-zero rests out at the chain's trip point} 0 -150 0 0 0.2 0.2 {}
T {footer 1 um / 0.13 um: about 1 mV at the 2.4 uA crowbar, a fraction of a mV on the trip point} 0 -125 0 0 0.2 0.2 {}
T {pull-up at minimum size: holds y high with en low, so the next inverter gives a defined 0} 0 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=y}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=M2 w=1.05u l=3.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -20 0 0 {name=p6 lab=a}
C {devices/lab_pin.sym} 220 -50 2 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 220 -20 2 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 220 10 2 0 {name=p9 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -20 0 0 {name=M4 w=1.05u l=3.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -20 0 0 {name=p10 lab=a}
C {devices/lab_pin.sym} 420 -50 2 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 420 -20 2 0 {name=p12 lab=vdd}
C {devices/lab_pin.sym} 420 10 2 0 {name=p13 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 w=0.42u l=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=p14 lab=a}
C {devices/lab_pin.sym} 220 70 2 0 {name=p15 lab=y}
C {devices/lab_pin.sym} 220 100 2 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 220 130 2 0 {name=p17 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3 w=0.42u l=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=p18 lab=a}
C {devices/lab_pin.sym} 420 70 2 0 {name=p19 lab=y}
C {devices/lab_pin.sym} 420 100 2 0 {name=p20 lab=vss}
C {devices/lab_pin.sym} 420 130 2 0 {name=p21 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=p22 lab=en}
C {devices/lab_pin.sym} 620 70 2 0 {name=p23 lab=foot}
C {devices/lab_pin.sym} 620 100 2 0 {name=p24 lab=vss}
C {devices/lab_pin.sym} 620 130 2 0 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -20 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -20 0 0 {name=p26 lab=en}
C {devices/lab_pin.sym} 620 -50 2 0 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 620 -20 2 0 {name=p28 lab=vdd}
C {devices/lab_pin.sym} 620 10 2 0 {name=p29 lab=y}
