v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=col}
C {opin.sym} -400 20 0 0 {name=p2 lab=fol}
C {ipin.sym} -400 40 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=1 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=fol}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=col}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=fol}
T {body on fol in an isolated p-well for a gain near 0.98, wide for Vgs near 0.5 V} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=fol}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA sink unit from the bias diode} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=fol}
C {lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {second unit, 20 uA in all} 1330 -20 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=fol}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire estimate to the two holds, with the p-well junction} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNF L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {triode series element of the sink gate filter} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MCF L=10 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 620 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {about 1.7 pF, keeps the noise of the bias diode out of the sinks above about 10 MHz} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CF model=cap_mim_m3_1 W=13.95 L=13.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l23 sig_type=std_logic lab=fol}
C {lab_pin.sym} 1200 230 0 0 {name=l24 sig_type=std_logic lab=vss}
T {400 fF band-limits the follower and sink noise that reaches the holds, at about 1 ns of signal settling} 1330 180 0 0 0.2 0.2 {}
