# Gap between the trim blocks

The gain block and the mirrored offset block share the gap between their inner columns. The bit 0 switches
of both blocks land in that gap on row B, the gain pull-down under g_b0 and the offset pull-down under dn0.
With units of 1.17 um and the blocks 0.95 um further apart than the unit pitch, the two diffusions were
0.24 um apart, under the 0.27 um diffusion spacing (diff/tap.3, Magic DRC of the drawn core), and the gap
was widened to 1.05 um.

With gain units of 1.33 um the site pitch grew to 2.81 um, and a gap of 1.05 um left 0.66 um between the
two diffusions, so the planted fault no longer reached the rule. The blocks are now 0.73 um further apart
than the site pitch, which again leaves 0.34 um between the diffusions. The dummy ring follows the gap. The
planted fault tests/faults/block_gap.patch narrows it to 0.63 um, which leaves 0.24 um.
