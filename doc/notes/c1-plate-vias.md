# Vias into the plate of C1

gp reaches the bottom plate of C1 from the input pfet's gate bar and from the row of small switches
through via2. The first cut put both vias under caps of C1, where a via2 is not allowed (capm.8, Magic
DRC of the drawn core).

The via2 from the gate bar now sits in the gap between two columns of caps, and the one from the small
switches in the gap between the first two rows.
