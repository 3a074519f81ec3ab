* column slice: the ports of the column with rows 0, 30 and 31 drawn, and rows 1 to 29 and the column
* wire lumped as their measured capacitance on col (idle_column, from the model's block runs)
.param idle_column=1.1p
.subckt column in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 col rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ inj g_in0 g_in1 g_in2 g_in3 o_in0 o_in1 o_in2 o_in3 vcn vcp vbpix vfb vaux vdd vss

xcode g_in0 g_in1 g_in2 g_in3 o_in0 o_in1 o_in2 o_in3 inj g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss code_driver

xrow0 rst sel0 s0 sb0 r0 rb0 c0 cb0 vdd vss row_driver
xpix0 in0 col r0 rb0 s0 sb0 c0 cb0 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow30 rst sel30 s30 sb30 r30 rb30 c30 cb30 vdd vss row_driver
xpix30 in30 col r30 rb30 s30 sb30 c30 cb30 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core
xrow31 rst sel31 s31 sb31 r31 rb31 c31 cb31 vdd vss row_driver
xpix31 in31 col r31 rb31 s31 sb31 c31 cb31 g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd vss pixel_core

cidle col vss {idle_column}

* inputs of the lumped rows, tied for the operating point of the noise run
rin1 in1 vss 1g
rin2 in2 vss 1g
rin3 in3 vss 1g
rin4 in4 vss 1g
rin5 in5 vss 1g
rin6 in6 vss 1g
rin7 in7 vss 1g
rin8 in8 vss 1g
rin9 in9 vss 1g
rin10 in10 vss 1g
rin11 in11 vss 1g
rin12 in12 vss 1g
rin13 in13 vss 1g
rin14 in14 vss 1g
rin15 in15 vss 1g
rin16 in16 vss 1g
rin17 in17 vss 1g
rin18 in18 vss 1g
rin19 in19 vss 1g
rin20 in20 vss 1g
rin21 in21 vss 1g
rin22 in22 vss 1g
rin23 in23 vss 1g
rin24 in24 vss 1g
rin25 in25 vss 1g
rin26 in26 vss 1g
rin27 in27 vss 1g
rin28 in28 vss 1g
rin29 in29 vss 1g

* line loads as in the column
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
