v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 20 0 0 {name=p2 lab=up0}
C {ipin.sym} -400 40 0 0 {name=p3 lab=up1}
C {ipin.sym} -400 60 0 0 {name=p4 lab=up2}
C {ipin.sym} -400 80 0 0 {name=p5 lab=up3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=dn0}
C {ipin.sym} -400 120 0 0 {name=p7 lab=dn1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=dn2}
C {ipin.sym} -400 160 0 0 {name=p9 lab=dn3}
C {ipin.sym} -400 180 0 0 {name=p10 lab=rst_row}
C {ipin.sym} -400 200 0 0 {name=p11 lab=vaux}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=m0}
T {bit 0: two cells in series, each larger than a unit so that the pair, loaded by the wiring of m0, makes half of bit 1. The bottom plate of this cell carries m0 to its reset switch} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=m0}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=q0}
T {bit 0, second cell, top plate on m0} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=q1}
T {bit 1, one unit. With its wiring it makes an LSB near 1.95 fF, a step near 18 mV} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C3 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 1800 30 0 0 {name=l8 sig_type=std_logic lab=q2}
T {bit 2, first of two units} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C4 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=q3}
T {bit 3, first of four units} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l11 sig_type=std_logic lab=m0}
C {lab_pin.sym} 620 230 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l13 sig_type=std_logic lab=rst_row}
C {lab_pin.sym} 620 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {series node set in reset} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l15 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1220 230 0 1 {name=l16 sig_type=std_logic lab=vaux}
C {lab_pin.sym} 1180 200 0 0 {name=l17 sig_type=std_logic lab=up0}
C {lab_pin.sym} 1220 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {plate to vaux at inj} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l19 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1820 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l21 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1820 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {plate to vss otherwise} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 430 0 1 {name=l24 sig_type=std_logic lab=vaux}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=up1}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l29 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 620 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l31 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 430 0 1 {name=l32 sig_type=std_logic lab=vaux}
C {lab_pin.sym} 1180 400 0 0 {name=l33 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1220 400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l35 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1820 430 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l37 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1820 400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 630 0 1 {name=l40 sig_type=std_logic lab=vaux}
C {lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=up3}
C {lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l43 sig_type=std_logic lab=q3}
C {lab_pin.sym} 620 630 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 620 600 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C5 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l47 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 830 0 0 {name=l48 sig_type=std_logic lab=q2}
T {bit 2, second unit} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C6 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l49 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 830 0 0 {name=l50 sig_type=std_logic lab=q3}
T {bit 3, second unit} 730 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C7 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l51 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 830 0 0 {name=l52 sig_type=std_logic lab=q3}
T {bit 3, third unit} 1330 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=C8 model=cap_mim_m3_1 W=1.19 L=1.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 1800 830 0 0 {name=l54 sig_type=std_logic lab=q3}
T {bit 3, fourth unit} 1930 780 0 0 0.2 0.2 {}
