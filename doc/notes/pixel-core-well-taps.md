# Well taps of the pixel core

The first drawn core had no tap in the well of the input pfet and its cascode. LVS found the two pfet
bodies on a well net of their own instead of vdd, and Magic reported the untapped well (nwell.4) and the
latch-up distances (LU.2, LU.3) for the input pair and the small switches (signoff run of
signoff/pixel_core.toml).

The well of the pfet row now has n+ taps every 3.5 um along its top edge, on a vdd metal1 that joins the
riser of the small row's tap. The row of small switches carries a p+ tap between its nfets and an n+ tap in
its pfet well, the group of reset and connect gates under the column line has an n+ tap at the left end of
its pfet well, and the trim switch rows have a p+ tap at each end of their vss rail. The group's well
first ended 0.35 um from the centre of its tap, which left the tap only 0.11 um inside it (diff/tap.10,
Magic DRC of the drawn core). It now reaches 0.5 um past the tap's centre.
