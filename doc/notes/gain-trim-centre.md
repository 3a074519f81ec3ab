# Gain trim centre

With Cf0 at two MIMs of 3.39 um (50 fF at tt) the channel bench read 2.19 mV/fF at the slow corner and
nominal gain code 8, below the 2.25 mV/fF of the function row, and 2.73 and 3.11 mV/fF at tt and fast.
The trimmed slope of 3.0 mV/fF then needed a Cf below Cf0 at slow, so the gain code came out negative.
The read path gain is lower than planned (the buffer input takes about 7 fF of charge from each hold,
so a read gives 0.91 to 0.94 of the hold), and the plan had centred Cf0 on a path gain of 0.95.

Cf0 is now two MIMs of 3.17 um (44 fF at tt), which puts the trimmed codes near 2 (slow), 8 (tt) and 13
(fast) and the untrimmed sensitivity at code 8 near 2.4, 3.0 and 3.5 mV/fF.

## Range over the crossings

With the integrator's gain restored, the trim bench needed code 4 at slow, 9 at tt and 15 at fast, where
the verify still read 1.8% high, so the fast corner lay beyond the end of the range. The code the target
needs moves mostly with the capacitor corner: Cf0 moves by +18% and -16%, the units by +28% and -23%. The
crossings stretch it further, because ss with the capacitors low needs the most Cf from the units (code
17.5 by the same sizes) and ff with them high the least (2.4). Fifteen steps of U/2 cannot span that.

The gain units are now their own cell of 1.33 um, so that the LSB is 2.19 fF, and Cf0 was re-centred.
The trim bench then needs code 2 at slow, 6 or 7 at tt, 12 at fast, 12 with ss and the capacitors low and
2 with ff and the capacitors high (schematic). Drawing the core added 3.5 fF of wiring from in and fb to
col, which acts as part of Cf0, so Cf0's two MIMs went from 3.21 to 3.08 um to keep those codes on the
extracted core. The step at the trimmed code is 2.9% of Cf with the capacitors low, 3.7% at typical and
4.6% with them high, where the units are largest. Four bits over this spread cannot give less, so the
quantisation alone can leave up to 2.3% after the trim with the capacitors high.
