v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=bufin}
C {opin.sym} -400 20 0 0 {name=p2 lab=out}
C {ipin.sym} -400 40 0 0 {name=p3 lab=pre}
C {ipin.sym} -400 60 0 0 {name=p4 lab=vpre}
C {ipin.sym} -400 80 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2.2 uA reference from the bias cell} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak inversion, so the sinks on nb saturate near 0.1 V} 730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNC L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1.6 uA into the tail diode} 1330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPD L=0.5 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {weak-inversion diode, so the tail saturates near 0.1 V} 1930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCT L=10 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {about 3 pF to vss filters the tail bias above 2 MHz, and MPD charges it quickly at power-up} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MCB L=10 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {about 3 pF to vss keeps the bias cell noise out of MP7, and the bias diode charges it quickly at power-up} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPE L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 200 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNE L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l29 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {folding nodes near 0.40 V} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=MCC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {holds the cascode gate against the kicks of a read step} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNG L=2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 620 430 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {3.3 uA} 730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPGD L=0.5 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1220 430 0 1 {name=l40 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {cascode gate replica} 1330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MRG L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l44 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1780 400 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {7.4 times the resistance of MRA, sets the folding current} 1930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPT L=0.5 W=170 nf=10 mult=1 ad=24.65 as=29.58 pd=172.9 ps=207.48 nrd=0.00170588 nrs=0.00170588 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l48 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {32 uA tail} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP1 L=0.15 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00805556 nrs=0.00805556 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=cs}
C {lab_pin.sym} 620 630 0 1 {name=l52 sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 600 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 600 0 1 {name=l54 sig_type=std_logic lab=cs}
T {short wide pair in weak inversion, n-well on cs} 730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP2 L=0.15 W=36 nf=4 mult=1 ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0.00805556 nrs=0.00805556 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l55 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1220 630 0 1 {name=l56 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1180 600 0 0 {name=l57 sig_type=std_logic lab=bufin}
C {lab_pin.sym} 1220 600 0 1 {name=l58 sig_type=std_logic lab=cs}
C {capa.sym} 1800 600 0 0 {name=CW m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 570 0 0 {name=l59 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1800 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated n-well capacitance of the pair} 1930 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN1 L=0.25 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 830 0 1 {name=l62 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 800 0 0 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {folded mirror over triode degeneration} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MN2 L=0.25 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l65 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 830 0 1 {name=l66 sig_type=std_logic lab=r2}
C {lab_pin.sym} 580 800 0 0 {name=l67 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MR1 L=1.5 W=1.15 nf=1 mult=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252174 nrs=0.252174 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 830 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {about 6 kOhm, adds a third of the noise of a saturated device} 1330 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MR2 L=1.5 W=1.15 nf=1 mult=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252174 nrs=0.252174 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l73 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1820 830 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MC1 L=0.5 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1030 0 1 {name=l78 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 1000 0 0 {name=l79 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MC2 L=0.5 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 1030 0 1 {name=l82 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 1000 0 0 {name=l83 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MRD L=2.2 W=1.9 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 1030 0 1 {name=l86 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1180 1000 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drops 0.3 V so MC1 sees the drain voltage of MC2} 1330 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MRA L=3 W=4.4 nf=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l90 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1780 1000 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {triode folding source, about 18 kOhm} 1930 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MRX L=3 W=4.4 nf=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l94 sig_type=std_logic lab=rx}
C {lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPCA L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l97 sig_type=std_logic lab=ra}
C {lab_pin.sym} 620 1230 0 1 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 1200 0 0 {name=l99 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 620 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {cascodes set the 24 uA folding current and isolate MRA from a} 730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPCX L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1220 1230 0 1 {name=l102 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MN6 L=0.25 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 1230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {lvt at half the density of MN6R, wide for its gm at 30 uA} 1930 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP7 L=1 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1400 0 0 {name=l111 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1400 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {30 uA at rest, class AB through CB} 130 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=MNZ L=0.5 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 1430 0 1 {name=l114 sig_type=std_logic lab=z}
C {lab_pin.sym} 580 1400 0 0 {name=l115 sig_type=std_logic lab=zg}
C {lab_pin.sym} 620 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {nulling resistor that tracks 1/gm of MN6, about 0.2 V of overdrive so it stays linear while CC slews} 730 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CC model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l117 sig_type=std_logic lab=z}
C {lab_pin.sym} 1200 1430 0 0 {name=l118 sig_type=std_logic lab=out}
T {Miller capacitor, about 0.9 pF} 1330 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MP7R L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1430 0 1 {name=l120 sig_type=std_logic lab=zg}
C {lab_pin.sym} 1780 1400 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 1400 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MZD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l123 sig_type=std_logic lab=zg}
C {lab_pin.sym} 20 1630 0 1 {name=l124 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 1600 0 0 {name=l125 sig_type=std_logic lab=zg}
C {lab_pin.sym} 20 1600 0 1 {name=l126 sig_type=std_logic lab=vss}
T {gate drive of MNZ, one Vgs above a replica of x} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=MN6R L=0.25 W=0.85 nf=1 mult=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341176 nrs=0.341176 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l127 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 1630 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l129 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 1600 0 1 {name=l130 sig_type=std_logic lab=vss}
T {replica of MN6 at twice its current density} 730 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNQ1 L=5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l131 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1220 1630 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l133 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 1600 0 1 {name=l134 sig_type=std_logic lab=vss}
T {weak pull-down delays the precharge turn-on past the read gate turn-off} 1330 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPQ1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1630 0 1 {name=l136 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1780 1600 0 0 {name=l137 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1820 1600 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNQ2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l139 sig_type=std_logic lab=pred}
C {lab_pin.sym} 20 1830 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l141 sig_type=std_logic lab=preb}
C {lab_pin.sym} 20 1800 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPQ2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l144 sig_type=std_logic lab=pred}
C {lab_pin.sym} 580 1800 0 0 {name=l145 sig_type=std_logic lab=preb}
C {lab_pin.sym} 620 1800 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MNPI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l147 sig_type=std_logic lab=bufin}
C {lab_pin.sym} 1220 1830 0 1 {name=l148 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1180 1800 0 0 {name=l149 sig_type=std_logic lab=pred}
C {lab_pin.sym} 1220 1800 0 1 {name=l150 sig_type=std_logic lab=vss}
T {input precharge} 1330 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l151 sig_type=std_logic lab=bufin}
C {lab_pin.sym} 1820 1830 0 1 {name=l152 sig_type=std_logic lab=bufin}
C {lab_pin.sym} 1780 1800 0 0 {name=l153 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1820 1800 0 1 {name=l154 sig_type=std_logic lab=vss}
T {half-size dummy takes back the charge that MNPI leaves on bufin} 1930 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MNPO L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l155 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 2030 0 1 {name=l156 sig_type=std_logic lab=vpre}
C {lab_pin.sym} -20 2000 0 0 {name=l157 sig_type=std_logic lab=pred}
C {lab_pin.sym} 20 2000 0 1 {name=l158 sig_type=std_logic lab=vss}
T {output precharge, so every read starts from the same state} 130 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2000 0 0 {name=MNPX L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l159 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 2030 0 1 {name=l160 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 2000 0 0 {name=l161 sig_type=std_logic lab=pred}
C {lab_pin.sym} 620 2000 0 1 {name=l162 sig_type=std_logic lab=vss}
T {ties the second stage as a diode during precharge, which empties the Miller capacitor} 730 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPTB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2030 0 1 {name=l164 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1180 2000 0 0 {name=l165 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1220 2000 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {tail boost during precharge lifts cs within the 5 ns} 1330 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2000 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l167 sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 2030 0 0 {name=l168 sig_type=std_logic lab=pg}
T {couples x to the gate of MP7, about 0.8 pF against its 0.2 pF} 1930 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MNRB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l169 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 2230 0 1 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 2200 0 0 {name=l171 sig_type=std_logic lab=pred}
C {lab_pin.sym} 20 2200 0 1 {name=l172 sig_type=std_logic lab=vss}
T {sets pg to vbp while x is tied to out at vpre, so every read starts at the same MP7 current} 130 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MNLK L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l173 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 2230 0 1 {name=l174 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 2200 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {about 1 MOhm, gives pg its operating point between reads and at power-up; its time constant with CB is about 1 us, far from the 40 ns read} 730 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=MNPZ L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l177 sig_type=std_logic lab=z}
C {lab_pin.sym} 1220 2230 0 1 {name=l178 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 2200 0 0 {name=l179 sig_type=std_logic lab=pred}
C {lab_pin.sym} 1220 2200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {bypasses MNZ during precharge, which would otherwise leave CC charged from the last read} 1330 2180 0 0 0.2 0.2 {}
