v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 40 0 0 {name=p3 lab=col}
C {ipin.sym} -400 60 0 0 {name=p4 lab=con}
C {ipin.sym} -400 80 0 0 {name=p5 lab=con_b}
C {ipin.sym} -400 100 0 0 {name=p6 lab=g0}
C {ipin.sym} -400 120 0 0 {name=p7 lab=g1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=g2}
C {ipin.sym} -400 160 0 0 {name=p9 lab=g3}
C {ipin.sym} -400 180 0 0 {name=p10 lab=g_b0}
C {ipin.sym} -400 200 0 0 {name=p11 lab=g_b1}
C {ipin.sym} -400 220 0 0 {name=p12 lab=g_b2}
C {ipin.sym} -400 240 0 0 {name=p13 lab=g_b3}
C {ipin.sym} -400 260 0 0 {name=p14 lab=rst_row}
C {ipin.sym} -400 280 0 0 {name=p15 lab=rst_row_b}
C {ipin.sym} -400 300 0 0 {name=p16 lab=vfb}
C {iopin.sym} -400 320 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 340 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=3.13 L=3.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=fb}
T {Cf0 half, 21.6 fF. A large cell moves less over the MIM corners than a unit. The drawn core adds about 3 fF of wiring from in and fb to col, and Cf0 is set on the sum} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C6 model=cap_mim_m3_1 W=3.13 L=3.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=fb}
T {Cf0 half, placed opposite the first} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=mid}
T {bit 0: two cells in series, each larger than a unit so that the pair, loaded by the wiring of mid, makes half of bit 1. The bottom plate of this cell carries mid to its reset switch} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1800 30 0 0 {name=l8 sig_type=std_logic lab=p0}
T {bit 0, second cell, top plate on mid} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=p1}
T {bit 1, one unit. With its wiring it makes an LSB near 4.5% of Cf0, so that 15 codes span the spread of the required Cf} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C4 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 230 0 0 {name=l12 sig_type=std_logic lab=p2}
T {bit 2, first of two units} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C5 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 230 0 0 {name=l14 sig_type=std_logic lab=p3}
T {bit 3, first of four units} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1820 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l17 sig_type=std_logic lab=rst_row}
C {lab_pin.sym} 1820 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {sets the series node in reset so it holds no stray charge} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 430 0 1 {name=l20 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {unit to fb when its bit is set, lvt for fb at 0.8 to 1.3 V} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l23 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 430 0 1 {name=l24 sig_type=std_logic lab=p0}
C {lab_pin.sym} 580 400 0 0 {name=l25 sig_type=std_logic lab=g_b0}
C {lab_pin.sym} 620 400 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {pfet half for fb above 1 V} 730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l27 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1220 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l29 sig_type=std_logic lab=g_b0}
C {lab_pin.sym} 1220 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {unit to vss when its bit is clear} 1330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 430 0 1 {name=l32 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 400 0 0 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1820 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bit 1 to fb} 1930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 600 0 0 {name=l37 sig_type=std_logic lab=g_b1}
C {lab_pin.sym} 20 600 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l39 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 630 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l41 sig_type=std_logic lab=g_b1}
C {lab_pin.sym} 620 600 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l43 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1220 630 0 1 {name=l44 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1180 600 0 0 {name=l45 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {bit 2 to fb} 1330 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l47 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 630 0 1 {name=l48 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 600 0 0 {name=l49 sig_type=std_logic lab=g_b2}
C {lab_pin.sym} 1820 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l51 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 830 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l53 sig_type=std_logic lab=g_b2}
C {lab_pin.sym} 20 800 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l55 sig_type=std_logic lab=p3}
C {lab_pin.sym} 620 830 0 1 {name=l56 sig_type=std_logic lab=fb}
C {lab_pin.sym} 580 800 0 0 {name=l57 sig_type=std_logic lab=g3}
C {lab_pin.sym} 620 800 0 1 {name=l58 sig_type=std_logic lab=vss}
T {bit 3 to fb} 730 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l59 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 830 0 1 {name=l60 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1180 800 0 0 {name=l61 sig_type=std_logic lab=g_b3}
C {lab_pin.sym} 1220 800 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l63 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1820 830 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l65 sig_type=std_logic lab=g_b3}
C {lab_pin.sym} 1820 800 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1030 0 1 {name=l68 sig_type=std_logic lab=col}
C {lab_pin.sym} -20 1000 0 0 {name=l69 sig_type=std_logic lab=con}
C {lab_pin.sym} 20 1000 0 1 {name=l70 sig_type=std_logic lab=vss}
T {connect gate in the feedback loop, at most 10 kOhm over 0.7 to 1.3 V at slow} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l71 sig_type=std_logic lab=col}
C {lab_pin.sym} 620 1030 0 1 {name=l72 sig_type=std_logic lab=fb}
C {lab_pin.sym} 580 1000 0 0 {name=l73 sig_type=std_logic lab=con_b}
C {lab_pin.sym} 620 1000 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {pfet half carries col above 1 V} 730 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l75 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 1030 0 1 {name=l76 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1180 1000 0 0 {name=l77 sig_type=std_logic lab=rst_row}
C {lab_pin.sym} 1220 1000 0 1 {name=l78 sig_type=std_logic lab=vss}
T {ties fb to vfb in reset; restores fb within the 10 ns between the rising excitation and the end of reset at slow} 1330 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l79 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1820 1030 0 1 {name=l80 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 1000 0 0 {name=l81 sig_type=std_logic lab=rst_row_b}
C {lab_pin.sym} 1820 1000 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {pfet half for vfb near 1 V} 1930 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C7 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l83 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 1230 0 0 {name=l84 sig_type=std_logic lab=p2}
T {bit 2, second unit} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C8 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l85 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 1230 0 0 {name=l86 sig_type=std_logic lab=p3}
T {bit 3, second unit} 730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C9 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l87 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 1230 0 0 {name=l88 sig_type=std_logic lab=p3}
T {bit 3, third unit} 1330 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=C10 model=cap_mim_m3_1 W=1.24 L=1.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l89 sig_type=std_logic lab=in}
C {lab_pin.sym} 1800 1230 0 0 {name=l90 sig_type=std_logic lab=p3}
T {bit 3, fourth unit} 1930 1180 0 0 0.2 0.2 {}
