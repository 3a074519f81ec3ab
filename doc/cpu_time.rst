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
the same with a full read of the previous row      172 s CPU                  not used
first (410 ns)
trim bench, ten to twelve reads                    12 to 18.5 min a corner    own aim of 15 min a corner
mismatch bench, five samples                       30 min in all              30 min for five samples
offset bench, twenty samples                       58 min in all              none
channel bench with the sequencer in d_cosim, two   about 6 min a corner       none
runs of 420 ns
model bench: block runs, the model's trim and      about 4.7 min a corner     own aim of about 5 min a
sweep, two tester reads                                                       corner
flow bench, the sequencer through OpenROAD         2 min                      none
planted faults of errcap.toml                      231 s                      none
whole CI run (``.ci/run``), 8 cores                29.1 and 36.8 min (180     30 min on 8 cores, 120 min
                                                   and 233 min of user CPU)   on 2 cores
=================================================  =========================  ==========================

Two CI runs of the same tree on clean clones, one after the other on the same machine, took 29.1 and
36.8 minutes and printed the same figures; the user CPU time itself rose from 180 to 233 minutes, so the
machine ran slower in the second. The 30-minute budget is therefore not held with margin, and the
benches must be shortened. The offset bench is the largest single item: each of its twenty samples
trims the offset with three or four reads.

The extracted core roughly doubled the time of a read against the schematic core, because every pixel
brings about 560 coupling capacitors and 69 transistors (the extraction splits multi-finger devices);
device evaluation takes about two thirds of a read. The benches were shortened to keep CI within its
budget: the two reference pixels are read in one run, one after the other as in a scan, and the
untrimmed start level is interpolated from the offset trim's reads at codes 0 and 6 instead of being
read on its own. A full read of the previous row before the measured one, which would make every tester
read follow a read as in a scan, doubles a read's time and moved the trimmed reference slope by only
0.27% at tt, so it is not made (doc/notes/reference-scan-first-read.md).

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
