# Warm-up reads of the tester's runs

The tester's runs selected the row before the first measured one for 200 ns after power-up, with the
read phases stopped, and then read. At tt the first read of a run agreed with a read after reads
within 0.2 mV, but at ss it did not. In a sweep at ss with the capacitors low (1.71 V, 0 C, gain code
11, offset code 7, binary arrays, extracted core), row 0 as the first read of the scan read -61.08 mV
at Csol 10 fF, against -70.15 mV after five reads of the previous row, while rows 1 to 4, each after a
read, agreed within 0.3 mV. The same first read put row 30 of the reference scan 4 mV off and the
reference slope 1.8% low at that crossing, and raised the sweep's linearity error to 0.71% of full scale.

The cause is the slow settling of the bias filters after power-up at ss: read by read after a
start with the phases running, the buffer's cascode bias (vcas) was 16, 4.2 and 0.45 mV from its final
value at the start of the second, third and fourth read, the ncascode gate (vcn) 11.5, 1.8 and 0.1 mV,
and the follower sink's filter (vbf) 5.0, 0.3 and 0.02 mV. Initial conditions on those nodes from a
settled run did not help: with the supply ramp the first read was 12.9 mV off, and with the supply
present from the start 11.8 mV, because the other nodes then start from states that no running array
has.

| before the first measured read | row 0 at 10 fF (mV) | its reference output (mV) |
|---|---|---|
| 200 ns, previous row selected, phases stopped | -61.08 | 385.03 |
| one read of the previous row | -72.83 | 393.99 |
| two reads of the previous row | -70.20 | 396.57 |
| five reads of the previous row | -70.15 | 396.03 |

Five reads cost 800 ns more a run than the quiet 200 ns, and two reads 200 ns more, which the CI
budget does not hold over the trim, mismatch and offset benches. One read of the previous row, started
with the phases at power-up, costs the same as the quiet 200 ns. Against five reads it gives:

| reads | case | one read | quiet 200 ns |
|---|---|---|---|
| reference slope (rows 31 less 30) | tt, gain code 6 | +0.15% | -0.42% |
| reference slope | ss, capacitors low, gain code 11 | +0.24% against two reads | -1.8% against two reads |
| row 0 at 10 fF, first of a sweep | tt | -0.08 mV | +0.13 mV |
| row 0 at 10 fF, first of a sweep | ff, capacitors low | +1.2 mV | +1.8 mV |
| row 0 at 10 fF, first of a sweep | ss, capacitors low | -2.7 mV | +9.1 mV |
| row 0 start level, first of a sweep | tt | +3.3 mV | -1.0 mV |

The tester's runs therefore start the read phases at power-up and read the previous row in scan order
once before the first measured read, so that every measured read follows a read. The sweep leads with a
read of row 31, so that each of its five points follows two reads and its first point carries no
first-read error. The offset bench and the mismatch bench's lone read of row 0, which run at tt only,
keep the phases stopped before their read, which puts the first read's start level 1.0 mV low there
rather than 3.3 mV high, for one excitation period (100 ns): a held read at tt (mismatch sample 1, gain code
6, offset code 5) then agreed with one after five reads within 0.76 mV at the output and 0.44 mV at the
hold, where 200 ns gave 0.45 and 1.23 mV.

With every read after reads, a sensing pixel reads 0.992 of the references' slope times the electrode's
compression at the three corners (0.9917 at tt, 0.9916 at slow and 0.9934 at fast, the last two at the
corner's supply and temperature after a trim at 1.80 V and 27 C). The first reads had hidden this: at tt
they lowered the reference slope by 0.42% and so brought the two within 0.5%. The trim's target carries
the ratio.
