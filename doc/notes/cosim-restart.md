# Co-simulation across a reset

The channel bench first ran its two Csol values in one ngspice process, with ``alterparam`` and
``reset`` between two transients. ngspice's Icarus shim cannot start a second Icarus simulation in the
same process: the second transient only printed a warning about mismatched XSPICE and co-simulator input
counts, and every phase stayed low, so the second run read nothing.

errcap.channel now runs the deck in one ngspice process for each Csol and fails a run on that warning as
on an error. XSPICE also lowers trtol from 7 to 1 for the whole circuit when a code model is present;
the deck sets it back to 7 (xtrtol), because at trtol 1 a 150 fF read came out 0.8 mV lower and the run
took longer, while the benches with their own phase sources step at 7.
