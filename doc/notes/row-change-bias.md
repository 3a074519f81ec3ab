# Bias recovery after a row change

The channel bench read one row twice. With the measured read following a read of row 31, as it does in
a scan, settling at tt went from 22.6 ns to 24.3 ns. A run that saved the bias lines showed why: when row
0 is selected at the start of reset, its pcascode gate moves from vdd to vcp and its ncascode gate from
vss to vcn, and the charge comes from the shared lines. vcp jumped from 0.49 V to 0.72 V and was still
15 mV from its level during the signal sample, 115 ns later; vcn dipped by 60 mV and recovered as slowly.
Both were set by diodes at 2.5 uA, about 60 kOhm for the pfet diode, on 0.25 pF of line.

Decoupling capacitors of 1.7 pF on both lines made the jump small but slowed the bias at power-up so
much that the benches' reads, which start 200 ns after the supply ramp, saw a column current of 53 uA
instead of 85 uA. They were removed. Both cascode-gate diodes now run at 10 uA with four times their
width, so vcp and vcn keep their levels at a quarter of the impedance, and settling at tt after a row
change reads 21.7 ns (channel bench, schematic). The bias cell draws 15 uA more.

The bias cell now carries about 0.5 pF of MOS capacitance on vcn and vcp for noise (see the note on the
follower's noise band). At 10 uA the lines still settle within the benches' first read after power-up.
