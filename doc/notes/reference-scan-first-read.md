# First read of a tester run

The tester read the two reference rows as one scan, so row 30 was the first read of its run and row 31
followed a full read of row 30. The read phases only started 200 ns after power-up, and the previous row
was selected before that without any read. On the ss netlists with the capacitors low, at 1.80 V and
27 C with gain code 9 and offset code 8, row 31 read 225.0 mV as the second read of the scan and
245.4 mV as the first read of its own run. The reference slope mixed the two cases and came out about
8% low, the trim chose a larger Cf, and the sensing pixel, again a first read, read 3.231 mV/fF at that
crossing (make crossings). The same mixture gave the two mismatch samples above 3.09 mV/fF.

The phase sources of every tester run now start at power-up, so the previous row in scan order gets a
full read in the first 200 ns, and every measured read, the references as well as the sensing pixel,
follows a full read of another row as it does in a scan. The channel bench already read row 31 before
the measured row 0.
