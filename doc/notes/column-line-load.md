# Column line load

The extraction of the first drawn core gave col 26.6 fF of wiring in each pixel, 7.8 fF of it to fb and
5.7 fF to xp. Each fF in an idle pixel adds about 31 fF to the column. col ran on a metal1 track under
the row lines beside the fb track, then as a metal2 line beside vfb and under the dummy ring. The drains
of the pfet cascode carried full first-metal columns between the xp columns, and Cf0's plate (fb) lay over
them. The cell was also 45.37 um wide, too wide for a column pitch of 45 um.

col is now one metal2 line across the full height between the integrator and the array. The nearest line
beside it on the array side is fb's riser to Cf0, 1.85 um away. The cascode drains strap straight onto it.
The reset and connect gates are turned under it, so each col diffusion ends below the line, and fb and in
leave them on the far side. vfb moved to the left edge and reaches its reset gates on a track of its own,
and Cf0 moved off the cascode. The large devices and the turned gates carry first metal on 15 to 30% of
each source and drain only, at the end of its strap. col is now 9.94 fF (xp 2.36, gpc 1.69, fb 1.50), and
the cell is 43.83 um wide (signoff extract of signoff/pixel_core.toml).
