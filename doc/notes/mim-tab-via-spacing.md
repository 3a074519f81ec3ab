# MIM tab via spacing

Each trim unit carries its own bottom plate, so neighbouring plates sit 1.48 um apart from cap edge to cap
edge, which leaves exactly the 1.34 um that Magic asks between a MIM and unrelated metal3 (capm.11). The
first cut put the via2 of a plate on its tab 0.025 um from the plate's outer edge. The metal3 that the via2
carries reached past the plate, to 1.315 um from the next unit's cap, and Magic reported capm.11 at the
corner of every such pair (Magic DRC of the drawn core).

The via2 slots now start 0.05 um inside the plate, so the via's metal3 stays within the plate's own 0.14 um
margin. The unit pitch is unchanged. In the offset block the 1.17 um units are centred on plates of the
gain unit's size, so their plates and slots mirror those of the gain block and their caps sit 1.64 um
apart.
