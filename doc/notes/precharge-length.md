# Precharge length and read memory

The bench phases were moved onto the edges that the sequencer can make from its 200 MHz clock, which
first left each precharge 2.5 ns long, between a read phase that ends half a slot early and the next
read phase. The buffer's precharge switches turn on 0.7 to 1.3 ns after their phase rises, so the
buffer input was still 19 mV from vpre when the reference read opened. Row 1 at 80 fF then read
163.58 mV after a read of row 0 at 10 fF and 168.05 mV after row 0 at 150 fF, a memory of 1.15% of the
previous reading (tester scans of rows 0 and 1, tt, gain code 8, extracted core). The difference
entered the reference hold when its read gate opened.

The first precharge now starts half a slot late (117.5 ns) and the signal read half a slot late
(172.5 to 210 ns), so both precharges last a full 5 ns with 2.5 ns to the read phases on each side, as
in the buffer bench. The same pair of scans then gave 165.868 and 165.816 mV, a memory of 0.013%.
