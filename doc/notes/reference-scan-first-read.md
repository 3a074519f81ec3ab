# First read of a tester run

The tester read the two reference rows as one scan, so row 30 was the first read of its run and row 31
followed a full read of row 30. The read phases only started 200 ns after power-up, and the previous row
was selected before that without any read. On the ss netlists with the capacitors low, at 1.80 V and
27 C with gain code 9 and offset code 8, row 31 read 225.0 mV as the second read of the scan and
245.4 mV as the first read of its own run. The reference slope mixed the two cases and came out about
8% low, the trim chose a larger Cf, and the sensing pixel, again a first read, read 3.231 mV/fF at that
crossing (make crossings). The same mixture gave the two mismatch samples above 3.09 mV/fF.

The difference came from the buffer's read memory. The bench phases gave each precharge 4 ns, and the
precharge switches turn on 0.7 to 1.3 ns after their phase rises, so the buffer input and output were
not fully reset, and a read after power-up started from other levels than a read after another read.
Both precharges now last 5 ns (see the note on precharge length), and the memory fell to 0.013% of the
previous reading.

Starting the phases at power-up, so that the previous row gets a full read before every measured read,
was tried at tt. It doubled the CPU time of a tester run (172 s against 87 s for one read), which CI
cannot carry over the trim, mismatch and offset benches. With 5 ns precharges it moved the trimmed
reference slope by 0.27% (rows 30 and 31 at gain code 6) and the sensing pixel's end-point slope by
0.05% (2.9829 against 2.9844 mV/fF), so the tester's runs keep the previous row selected, not read,
for the first 200 ns.
