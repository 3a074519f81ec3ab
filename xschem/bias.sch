v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 20 0 0 {name=p2 lab=vref}
C {opin.sym} -400 40 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 60 0 0 {name=p4 lab=vcn}
C {opin.sym} -400 80 0 0 {name=p5 lab=vcp}
C {opin.sym} -400 100 0 0 {name=p6 lab=vbpix}
C {opin.sym} -400 120 0 0 {name=p7 lab=vfb}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nfet unit W 4 L 1 at 10 uA, Vov near 0.14 V, so the follower sink stays saturated} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {two units take the bench's 20 uA} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA into the pfet diode} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pfet unit W 8 L 1 at 10 uA for the buffer} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA for the ncascode gate: a woken pixel's cascode gate draws its charge from vcn, which must recover within the reset} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN5 L=4 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {narrow lvt diode, the cascode's type: vcn near 1 V, about 0.25 V above the cascode's Vgs at every corner} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10 uA for the pcascode gate, for the same reason: the woken pcascode gate returns about 60 fC to vcp} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 200 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {long diode tracks vdd, leaves about 0.2 V across the input pfet} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN7 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vbpix}
C {lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {5 uA into the pixel pfet replica} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP5 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l38 sig_type=std_logic lab=vbpix}
C {lab_pin.sym} 580 400 0 0 {name=l39 sig_type=std_logic lab=vbpix}
C {lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {replica of the pixel input pfet at 1/24 of its width, about 84 uA a pixel} 730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP6 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l42 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1180 400 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2.5 uA into the follower replica} 1330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MN8 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l45 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1820 430 0 1 {name=l46 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1780 400 0 0 {name=l47 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1820 400 0 1 {name=l48 sig_type=std_logic lab=vref}
T {follower at 1/8 in its own p-well: vfb is vref plus the follower's Vgs} 1930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP7 L=5 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {about 0.5 pF from vcp to vdd filters the diodes' noise above 20 MHz; more would slow the bias at power-up} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN9 L=5 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l55 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {about 0.5 pF from vcn to vss, for the same reason} 730 580 0 0 0.2 0.2 {}
