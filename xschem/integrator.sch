v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=col}
C {ipin.sym} -400 40 0 0 {name=p3 lab=rst_row}
C {ipin.sym} -400 60 0 0 {name=p4 lab=rst_row_b}
C {ipin.sym} -400 80 0 0 {name=p5 lab=sel}
C {ipin.sym} -400 100 0 0 {name=p6 lab=sel_b}
C {ipin.sym} -400 120 0 0 {name=p7 lab=vcn}
C {ipin.sym} -400 140 0 0 {name=p8 lab=vcp}
C {ipin.sym} -400 160 0 0 {name=p9 lab=vbpix}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {iopin.sym} -400 220 0 0 {name=p12 lab=rs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.3 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input nfet, lvt and wide for gm at 76 uA, L 0.3 for gm/gds near 30} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input pfet, wide so that 0.2 V of Vsd keeps it saturated at 1.71 V} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN2 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=col}
C {lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ncascode and row select, lvt so that vcn stays near 1 V and its select gate conducts at 1.71 V, L 0.5 for gain} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP2 L=0.5 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=col}
C {lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pcascode and row select, L 0.5 for gain with col at 1.3 V and 1.71 V; its gate overlap is most of an idle pixel's load on col, so no wider} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=1.17 L=1.17 MF=24 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=gp}
T {couples the input to the pfet gate, 24 U against about 100 fF of gate} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 230 0 1 {name=l20 sig_type=std_logic lab=rs}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=rst_row}
C {lab_pin.sym} 620 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {reset gate, in and col near the 0.6 V trip point; lvt and 2 um, because its resistance into the input node is the second pole of the reset loop} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l23 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1220 230 0 1 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=rst_row_b}
C {lab_pin.sym} 1220 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {reset gate, pfet half cancels some injection} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 230 0 1 {name=l28 sig_type=std_logic lab=vbpix}
C {lab_pin.sym} 1780 200 0 0 {name=l29 sig_type=std_logic lab=rst_row}
C {lab_pin.sym} 1820 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {sets the pfet gate to vbpix in reset, lvt for 0.8 to 1.0 V at slow} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=vbpix}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=rst_row_b}
C {lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {pfet half for vbpix near 1 V at fast} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 430 0 1 {name=l36 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {cascode gate to vcn when selected; lvt and 1 um, because a standard nfet at 1.71 V and 0 C leaves the gate floating} 730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 430 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {cascode off when idle} 1330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l43 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1820 430 0 1 {name=l44 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 400 0 0 {name=l45 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1820 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {cascode gate to vcp (0.4 to 0.7 V) when selected} 1930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l48 sig_type=std_logic lab=gpc}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {cascode off when idle} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 630 0 1 {name=l54 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1180 600 0 0 {name=l55 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pfet half of the vcn select gate} 1330 580 0 0 0.2 0.2 {}
