.subckt column in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 col rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ inj g_in0 g_in1 g_in2 g_in3 o_in0 o_in1 o_in2 o_in3 vcn vcp vbpix vfb vaux vdd vss

* code lines, one driver for the column
xcode g_in0 g_in1 g_in2 g_in3 o_in0 o_in1 o_in2 o_in3 inj g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss code_driver

* rows
xrow0 rst sel0 s0 sb0 r0 rb0 c0 cb0 vdd vss row_driver
xpix0 in0 col r0 rb0 s0 sb0 c0 cb0 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow1 rst sel1 s1 sb1 r1 rb1 c1 cb1 vdd vss row_driver
xpix1 in1 col r1 rb1 s1 sb1 c1 cb1 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow2 rst sel2 s2 sb2 r2 rb2 c2 cb2 vdd vss row_driver
xpix2 in2 col r2 rb2 s2 sb2 c2 cb2 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow3 rst sel3 s3 sb3 r3 rb3 c3 cb3 vdd vss row_driver
xpix3 in3 col r3 rb3 s3 sb3 c3 cb3 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow4 rst sel4 s4 sb4 r4 rb4 c4 cb4 vdd vss row_driver
xpix4 in4 col r4 rb4 s4 sb4 c4 cb4 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow5 rst sel5 s5 sb5 r5 rb5 c5 cb5 vdd vss row_driver
xpix5 in5 col r5 rb5 s5 sb5 c5 cb5 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow6 rst sel6 s6 sb6 r6 rb6 c6 cb6 vdd vss row_driver
xpix6 in6 col r6 rb6 s6 sb6 c6 cb6 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow7 rst sel7 s7 sb7 r7 rb7 c7 cb7 vdd vss row_driver
xpix7 in7 col r7 rb7 s7 sb7 c7 cb7 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow8 rst sel8 s8 sb8 r8 rb8 c8 cb8 vdd vss row_driver
xpix8 in8 col r8 rb8 s8 sb8 c8 cb8 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow9 rst sel9 s9 sb9 r9 rb9 c9 cb9 vdd vss row_driver
xpix9 in9 col r9 rb9 s9 sb9 c9 cb9 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow10 rst sel10 s10 sb10 r10 rb10 c10 cb10 vdd vss row_driver
xpix10 in10 col r10 rb10 s10 sb10 c10 cb10 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow11 rst sel11 s11 sb11 r11 rb11 c11 cb11 vdd vss row_driver
xpix11 in11 col r11 rb11 s11 sb11 c11 cb11 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow12 rst sel12 s12 sb12 r12 rb12 c12 cb12 vdd vss row_driver
xpix12 in12 col r12 rb12 s12 sb12 c12 cb12 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow13 rst sel13 s13 sb13 r13 rb13 c13 cb13 vdd vss row_driver
xpix13 in13 col r13 rb13 s13 sb13 c13 cb13 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow14 rst sel14 s14 sb14 r14 rb14 c14 cb14 vdd vss row_driver
xpix14 in14 col r14 rb14 s14 sb14 c14 cb14 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow15 rst sel15 s15 sb15 r15 rb15 c15 cb15 vdd vss row_driver
xpix15 in15 col r15 rb15 s15 sb15 c15 cb15 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow16 rst sel16 s16 sb16 r16 rb16 c16 cb16 vdd vss row_driver
xpix16 in16 col r16 rb16 s16 sb16 c16 cb16 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow17 rst sel17 s17 sb17 r17 rb17 c17 cb17 vdd vss row_driver
xpix17 in17 col r17 rb17 s17 sb17 c17 cb17 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow18 rst sel18 s18 sb18 r18 rb18 c18 cb18 vdd vss row_driver
xpix18 in18 col r18 rb18 s18 sb18 c18 cb18 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow19 rst sel19 s19 sb19 r19 rb19 c19 cb19 vdd vss row_driver
xpix19 in19 col r19 rb19 s19 sb19 c19 cb19 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow20 rst sel20 s20 sb20 r20 rb20 c20 cb20 vdd vss row_driver
xpix20 in20 col r20 rb20 s20 sb20 c20 cb20 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow21 rst sel21 s21 sb21 r21 rb21 c21 cb21 vdd vss row_driver
xpix21 in21 col r21 rb21 s21 sb21 c21 cb21 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow22 rst sel22 s22 sb22 r22 rb22 c22 cb22 vdd vss row_driver
xpix22 in22 col r22 rb22 s22 sb22 c22 cb22 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow23 rst sel23 s23 sb23 r23 rb23 c23 cb23 vdd vss row_driver
xpix23 in23 col r23 rb23 s23 sb23 c23 cb23 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow24 rst sel24 s24 sb24 r24 rb24 c24 cb24 vdd vss row_driver
xpix24 in24 col r24 rb24 s24 sb24 c24 cb24 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow25 rst sel25 s25 sb25 r25 rb25 c25 cb25 vdd vss row_driver
xpix25 in25 col r25 rb25 s25 sb25 c25 cb25 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow26 rst sel26 s26 sb26 r26 rb26 c26 cb26 vdd vss row_driver
xpix26 in26 col r26 rb26 s26 sb26 c26 cb26 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow27 rst sel27 s27 sb27 r27 rb27 c27 cb27 vdd vss row_driver
xpix27 in27 col r27 rb27 s27 sb27 c27 cb27 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow28 rst sel28 s28 sb28 r28 rb28 c28 cb28 vdd vss row_driver
xpix28 in28 col r28 rb28 s28 sb28 c28 cb28 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow29 rst sel29 s29 sb29 r29 rb29 c29 cb29 vdd vss row_driver
xpix29 in29 col r29 rb29 s29 sb29 c29 cb29 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow30 rst sel30 s30 sb30 r30 rb30 c30 cb30 vdd vss row_driver
xpix30 in30 col r30 rb30 s30 sb30 c30 cb30 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow31 rst sel31 s31 sb31 r31 rb31 c31 cb31 vdd vss row_driver
xpix31 in31 col r31 rb31 s31 sb31 c31 cb31 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core

* column wire estimate between the drawn cores: 24.6 um of metal2 in each 45 um pitch at about
* 0.17 fF/um; the extracted core carries the rest
cwcol0 col vss 4.2f
cwcol1 col vss 4.2f
cwcol2 col vss 4.2f
cwcol3 col vss 4.2f
cwcol4 col vss 4.2f
cwcol5 col vss 4.2f
cwcol6 col vss 4.2f
cwcol7 col vss 4.2f
cwcol8 col vss 4.2f
cwcol9 col vss 4.2f
cwcol10 col vss 4.2f
cwcol11 col vss 4.2f
cwcol12 col vss 4.2f
cwcol13 col vss 4.2f
cwcol14 col vss 4.2f
cwcol15 col vss 4.2f
cwcol16 col vss 4.2f
cwcol17 col vss 4.2f
cwcol18 col vss 4.2f
cwcol19 col vss 4.2f
cwcol20 col vss 4.2f
cwcol21 col vss 4.2f
cwcol22 col vss 4.2f
cwcol23 col vss 4.2f
cwcol24 col vss 4.2f
cwcol25 col vss 4.2f
cwcol26 col vss 4.2f
cwcol27 col vss 4.2f
cwcol28 col vss 4.2f
cwcol29 col vss 4.2f
cwcol30 col vss 4.2f
cwcol31 col vss 4.2f
* code and bias lines run the same length, 0.14 pF of it between the cores
cwg0 g0 vss 0.14p
cwg1 g1 vss 0.14p
cwg2 g2 vss 0.14p
cwg3 g3 vss 0.14p
cwg_b0 g_b0 vss 0.14p
cwg_b1 g_b1 vss 0.14p
cwg_b2 g_b2 vss 0.14p
cwg_b3 g_b3 vss 0.14p
cwup0 up0 vss 0.14p
cwup1 up1 vss 0.14p
cwup2 up2 vss 0.14p
cwup3 up3 vss 0.14p
cwdn0 dn0 vss 0.14p
cwdn1 dn1 vss 0.14p
cwdn2 dn2 vss 0.14p
cwdn3 dn3 vss 0.14p
cwvcn vcn vss 0.14p
cwvcp vcp vss 0.14p
cwvbpix vbpix vss 0.14p
cwvfb vfb vss 0.14p
cwvaux vaux vss 0.14p
cwrst rst vss 0.25p
.ends
