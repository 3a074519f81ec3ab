# Idle inputs at a trip point

The tester's decks started row 0's input at a typical trip point (0.6 V) and left every other sensing
input at 0 V from power-up. In a running array each idle input holds the trip point of its last reset,
and the sweep now reads rows 0 to 4 in one scan, so every sensing input starts at 0.6 V
(benches/rows.sp).

The change moved the first read of a run. In the reference scan at tt (gain code 8, offset code 7,
arrays as first drawn, extracted core) row 30 read -28.29 mV against -28.99 mV before and row 31 read
253.20 mV against 253.24 mV, which lowers the reference slope by 0.26%. The start level of row 0 moved by
less than 0.1 mV. The trim follows the new slope, so a trimmed part's sensitivity moves by the same
0.26% wherever it sits within its gain step.
