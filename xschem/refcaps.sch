v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=exc}
C {iopin.sym} -400 20 0 0 {name=p2 lab=in30}
C {iopin.sym} -400 40 0 0 {name=p3 lab=in31}
C {iopin.sym} -400 60 0 0 {name=p4 lab=mon_top}
C {iopin.sym} -400 80 0 0 {name=p5 lab=mon_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1[6:0] model=cap_mim_m3_1 W=1.17 L=1.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in30}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=exc}
T {25 fF reference, 7 U so the monitor scales it exactly; each U an instance of its own, as drawn, so that each takes its own mismatch} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2[34:0] model=cap_mim_m3_1 W=1.17 L=1.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=in31}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=exc}
T {125 fF reference, 35 U} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3[34:0] model=cap_mim_m3_1 W=1.17 L=1.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=mon_top}
C {lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=mon_bot}
T {scribe-line monitor, 35 U read by the tester's meter} 1330 -20 0 0 0.2 0.2 {}
