# Notches between via pads

Pairs of via1 on one metal2 riser, 0.43 and 0.47 um apart, and a via1 at the corner of a 0.2 um jog left
notches of 0.07 to 0.11 um in metal2 between the pads and the wire (met2.2, Magic DRC of the drawn core).
All three were on the risers of fb and in around the group of turned switches.

The fb strips of the group now meet the gain switches' rails on metal1, so the fb riser to Cf0 carries
one via per rail. The crossing of fb over the group runs 0.58 um above the last via on its riser, and the
jog of in below the pfet reset gate is drawn 0.32 um wide, as wide as the via pad.
