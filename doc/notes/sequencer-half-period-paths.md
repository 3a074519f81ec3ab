# Half-period paths in the sequencer

Each phase of the sequencer is the AND of a level held on the rising clock edge and a cut taken on the
falling edge. The cut flops first decoded their slot compares straight from the rising-edge slot
counter, so the counter's clock-to-output delay, the compare and the setup of the falling-edge flop had
to fit in half a period. The stock flow met that path at the slow Liberty corner (1.60 V, 100 C) by
0.07 ns.

Each cut is now decoded from the next slot on the rising edge into a flop of its own and only copied by
the falling-edge flop, so no logic sits between flops in a half-period path. The phase edges in Icarus
are unchanged at every edge, and the slow setup slack is 0.143 ns, now on an output port.
