.subckt channel el0 el1 el2 el3 el4 el5 el6 el7 el8 el9 el10 el11 el12 el13 el14 el15 el16 el17 el18 el19 el20 el21 el22 el23 el24 el25 el26 el27 el28 el29
+ exc out ibias vaux vref vpre rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ smp_ref smp_sig inj rd_ref rd_sig pre g0 g1 g2 g3 o0 o1 o2 o3 mon_top mon_bot
+ vdd_column vdd_read vdd_buffer vdd_bias vss

xrefcaps exc in30 in31 mon_top mon_bot refcaps
xcolumn el0 el1 el2 el3 el4 el5 el6 el7 el8 el9 el10 el11 el12 el13 el14 el15 el16 el17 el18 el19 el20 el21 el22 el23 el24 el25 el26 el27 el28 el29 in30 in31 col rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ inj g0 g1 g2 g3 o0 o1 o2 o3 vcn vcp vbpix vfb vaux vdd_column vss column
xfollower col fol ibias vdd_read vss follower
xhref fol bufin smp_ref rd_ref vdd_read vss sample_hold
xhsig fol bufin smp_sig rd_sig vdd_read vss sample_hold
xbuffer bufin out pre vpre vbp vdd_buffer vss buffer
xbias ibias vref vbp vcn vcp vbpix vfb vdd_bias vss bias
.ends
