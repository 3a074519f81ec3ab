# Start-level aim of the offset trim

The start-level rows judge the signal hold just before the falling excitation edge of a running read. The
offset trim read the start level at the output with the excitation stopped, so its reads carried neither
the residue that the rising edge leaves in reset nor the drift that the solution resistance adds up to the
falling edge. At 1.80 V and 27 C (extracted core, Csol 80 fF, gain code 8, offset code 7, arrays as first
drawn) the hold before the edge of a running read lay 7.7 mV below the stopped read at tt, 5.5 mV at slow
and 9.1 mV at fast, so the trim aimed up to 9 mV off, and by a different amount at each corner.

## Fix

The trim now reads the start level with the excitation held: the rising edge comes in reset as in every
read, and the falling edge of the measured read is skipped (benches/supplies.sp, excitation_held). The
signal hold then carries the residue, and until 79 ns its waveform is the running read's. It goes on
tracking the solution resistance's drift until it closes at 112.5 ns, so the held output lies below the
judged level by that drift. The trim bench's held reads at the trimmed codes, with every read after two
reads of the previous row, gave the following (binary arrays, extracted core, 1.80 V and 27 C).

| corner | gain code | offset code | held output (V) | hold before the edge (V) | difference (mV) |
|---|---|---|---|---|---|
| tt | 6 | 5 | 0.2975 | 0.3095 | 12.0 |
| slow | 2 | 4 | 0.2963 | 0.3136 | 17.3 |
| fast | 11 | 7 | 0.2843 | 0.2931 | 8.8 |

The tester aims the held output 12.7 mV below 0.30 V (START_SHIFT in errcap/tester.py), the mean of the
three, so the aim is within 5 mV of the judged level at every corner, against a step of 14 to 24 mV.
Far from the trimmed codes the difference grows (24.9 mV at slow with the output at 0.229 V), so a code
that the first read misses by several steps is read again before it is kept.
