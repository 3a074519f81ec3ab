CPU time
========

The runs below are ngspice on one thread, with the drawn pixel core extracted in all 32 rows and the
other blocks as schematics. A single read was timed with the shell's ``time`` while the machine ran other
benches; the bench figures are the wall time of each run folder in the last CI run on a clean clone, in
which signoff kept the 8 cores busy, so they are close to CPU time.

=================================================  =========================  ==========================
run                                                time                       budget
=================================================  =========================  ==========================
one tester read at tt: power-up with the previous  87 s CPU                   90 s on one thread for a
row selected, then the read (410 ns)                                          read
the same with a full read of the previous row      172 s CPU                  every run but the lone
first (410 ns)                                                                reads at tt
trim bench, ten to twelve reads                    10.2 to 13.4 min a corner  own aim of 15 min a corner
mismatch bench, five samples                       22.4 min in all            30 min for five samples
offset bench, twenty samples                       28.0 min in all            none
channel bench with the sequencer in d_cosim, two   about 3.9 min a corner     none
runs of 420 ns
model bench: block runs, the model's trim and      3.4 to 4.9 min a corner    own aim of about 5 min a
sweep, two tester reads                                                       corner
flow bench, the sequencer through OpenROAD         2.7 min                    none
planted faults of errcap.toml                      196 s                      none
whole CI run (``.ci/run``), 8 cores                22.4 and 27.4 min (127     30 min on 8 cores, 120 min
                                                   and 148 min of user CPU)   of CPU in all
=================================================  =========================  ==========================

Two CI runs of the same design on clean clones, one after the other on the same machine, took 27.4 and
22.4 minutes on 8 cores, with 148 and 127 minutes of user CPU and 2.3 to 2.9 minutes of system time, and
printed the same figures. The wall time holds the 30 minutes, but the CPU time exceeds the 120 minutes in
all that a 2-core machine needs, so the benches must still be shortened (ci_time in signoff/pending). The
trim bench (35 minutes over the three corners) and the offset bench (28 minutes, three or four reads for
each of twenty samples) are the largest items.

The extracted core roughly doubled the time of a read against the schematic core, because every pixel
brings about 560 coupling capacitors and 69 transistors (the extraction splits multi-finger devices);
device evaluation takes about two thirds of a read. The benches were shortened to keep CI within its
budget: the two reference pixels and the sensing row's held read are one scan, and the untrimmed start
level is the offset trim's own read at the nominal code. The read of the previous row before the first
measured one doubles the time of a lone read, and is made because the bias filters settle slowly at ss
(doc/notes/warm-up-reads.md); the lone reads of row 0 at tt keep the previous row selected for a quiet
100 ns instead.

The speed of a read comes from starting each transient from power-up (uic) instead of an operating
point, from a print step of 0.5 ns that does not bound the time step, from the KLU solver in the
transient benches, and from a 24-transistor row driver. ``.option bypass=1`` saved 14% but moved
readings by up to 1 mV, so it is not used.

In the channel bench, the 200 MHz clock into the sequencer adds about eight time steps at each of its
80 edges a read. The sequencer's first read starts with the power-up, at 10 ns, so that the bench runs
two reads (420 ns) rather than three.

The model bench spends about 110 s in block runs (the slice transients 90 s of them), under 1 s in the
model's trim and sweep in Icarus, and the rest in the two tester reads. At slow and fast the block runs
are made twice, at the trim's 1.80 V and 27 C and at the corner's own supply and temperature.
