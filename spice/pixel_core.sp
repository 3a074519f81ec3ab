.subckt pixel_core in col rst_row rst_row_b sel sel_b con con_b
+ g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3
+ vcn vcp vbpix vfb vaux vdd vss
xintegrator in col rst_row rst_row_b sel sel_b vcn vcp vbpix vdd vss col integrator
xgain in fb col con con_b g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3 rst_row rst_row_b vfb vdd vss gain_trim
xoffset in up0 up1 up2 up3 dn0 dn1 dn2 dn3 rst_row vaux vss offset_trim
.ends
