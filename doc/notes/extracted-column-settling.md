# Settling on the extracted core

With the drawn pixel core in the channel benches, settling of the signal hold at the fast corner went
from 23.2 ns (schematic core, same follower filter) to 27.9 ns, within 2.1 ns of the 30 ns row. A
waveform of the difference of the 150 fF and 10 fF runs gave a time constant of 5.7 ns at fast, 4.7 ns
at tt and 3.0 ns at slow, so the integrator loop sets it, and the fast corner is the slowest because
the capacitors are low there (smaller Cf, smaller feedback factor) and the devices hot. The extracted
core carries 9.9 fF of wiring on col in every pixel, against the 8 fF a pitch that the schematic's
column estimate held for the whole pitch, and 6.8 fF from the input node to vss.

The follower's noise filter came down from 600 to 400 fF (27.4 ns) and the pixel current went up by 10%
through the vbpix replica (1/24 of the input pfet instead of 1/22), which gives 26.6 ns at fast and
23.6 ns at tt. The loop gain at 100 kHz lost 0.9 dB at the ss crossing with the capacitors low (37.5 dB),
and the supply current at tt rose to 314 uA.
