# Binary trim arrays

Each trim array is a 3 x 3 common-centroid block of MIM cells with a dummy ring. Bits 1 to 3 are one, two
and four unit cells, and bit 0 is two cells in series. Every site keeps a bottom plate of 1.33 um, so the
pitch, the code lines and the pins are fixed, and each capacitor is centred on its plate. The figures below
are from benches/pixel.sp, which reads the capacitance into in at every code of the extracted layout.

## Cause

The drawn arrays were far from binary (gain 24.6% and offset 28.4% at tt). The series node of each bit 0
pair carried about 5 fF of wiring. Its metal2 drop ran from the upper cell 0.18 um beside g_b2 and under the
plates of the centre unit and the lower pair cell, and its metal4 loop went round the centre unit. Loaded
this way, the gain pair gave 1.74 fF where half of bit 1 was 2.45 fF. The wiring from in to the plate
nodes did not follow the unit counts either (1.04, 0.63 and 0.21 fF to p3, p2 and p1), because the in
straps crossed the tabs of some units and not of others. The series node also coupled to p1 and q1, which
added a switched share of that coupling to bit 1.

## Fix

Every unit with its top plate on in reaches in by the same metal4 stub into the band above its row. The
bands meet trunks in the outer gaps and between the two blocks, so no in wire crosses another unit's plate
or tab. The wiring from in to each plate node is now 0.27 to 0.31 fF per unit.

The upper cell of each pair has its top plate on the series node. A metal4 wire runs from it down the gap
beside the centre column, where no band crosses, to the bottom plate of the lower cell, whose tab drops on
its own metal2 line to the reset switch. Both plates of the node cannot be top plates, because metal3 must
keep 1.34 um from every MIM it does not surround (capm.11), and neither the array nor the row band below it
has room for a metal3 landing that far from all of them. The centre unit's drop crosses to its line between
rows 1 and 2, so that it does not pass under the node's plate. The node still carries about 4 fF, of which
about 1 fF couples to in and 0.6 fF to p0, in parallel with the two cells. The pair cells are sized on the
extracted core at tt, and bit 0 then stays within 1% of its weight at slow and fast.

| Cell | Side (um) |
|---|---|
| gain unit | 1.24 |
| gain bit 0 pair, each cell | 1.31 |
| offset unit | 1.19 |
| offset bit 0 pair, each cell | 1.26 |
| Cf0, each of two | 3.13 |

The gain LSB is 4.5% of Cf0, so that the range stays above 1.62 at fast, where the units shrink more
than Cf0. The cell area is unchanged at 891.8 um2.

## Results

Gain array, before and after:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| cf_code0_ff | 45.06 | 46.43 | 52.65 | 54.21 | 38.31 | 39.51 |
| gain_bit0_ff | 1.744 | 2.090 | 2.270 | 2.626 | 1.317 | 1.649 |
| gain_bit1_ff | 4.894 | 4.215 | 6.059 | 5.271 | 3.913 | 3.333 |
| gain_bit2_ff | 9.428 | 8.398 | 11.73 | 10.50 | 7.493 | 6.638 |
| gain_bit3_ff | 18.66 | 16.69 | 23.25 | 20.90 | 14.79 | 13.16 |
| gain_lsb_ff | 2.315 | 2.093 | 2.888 | 2.620 | 1.834 | 1.652 |
| cf_range | 1.771 | 1.676 | 1.823 | 1.725 | 1.718 | 1.627 |
| gain_binary_pct | 24.65 | 0.72 | 21.39 | 0.60 | 28.18 | 0.87 |
| gain_step_pct | 6.73 | 4.50 | 6.90 | 4.84 | 6.55 | 4.17 |

Offset array, before and after:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| offset_bit0_ff | 1.330 | 1.947 | 1.765 | 2.455 | 0.984 | 1.531 |
| offset_bit1_ff | 3.963 | 3.936 | 4.960 | 4.939 | 3.132 | 3.101 |
| offset_bit2_ff | 7.593 | 7.843 | 9.555 | 9.846 | 5.964 | 6.177 |
| offset_bit3_ff | 14.97 | 15.57 | 18.90 | 19.57 | 11.71 | 12.23 |
| offset_lsb_ff | 1.857 | 1.953 | 2.345 | 2.454 | 1.453 | 1.536 |
| offset_binary_pct | 28.40 | 0.77 | 24.75 | 0.62 | 32.30 | 0.92 |
| offset_dnl_lsb | 0.418 | 0.057 | 0.362 | 0.049 | 0.479 | 0.073 |

The largest gain step is the first, 4.2 to 4.8% of Cf0. Fifteen equal steps that span a range of 1.6
cannot make it less than 4%.
