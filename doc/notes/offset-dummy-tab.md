# Tabs of the offset dummies

The offset block mirrors the gain block, so its via3 on a dummy's tab was first placed at the mirror
image of the gain dummy's via. The offset unit is 0.16 um smaller and centred on its site, so the metal4
strap from that via to the top plate stood 0.08 um outside the plate's edge and left a sliver of metal4
0.05 um wide beside it (met4.1, Magic DRC of the drawn core, all 11 offset dummies).

The tab via3 is now placed from the edge of the unit's own cap, 0.36 um inside it, in both blocks.
