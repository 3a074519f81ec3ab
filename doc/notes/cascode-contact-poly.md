# Poly between the cascodes' gate contacts

The nfet cascode has its gate contacts above its fingers and the pfet cascode below its own, facing each
other across the gap between the two rows. With the pfet row centred 13.2 um up, the poly of the two
contact rows came 0.035 um apart (poly.2, Magic DRC of the drawn core).

The pfet row is now centred at 13.4 um, which leaves about 0.24 um between the two.
