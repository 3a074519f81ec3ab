CPU time
========

The figures below are ngspice CPU time on one thread, with the drawn pixel core extracted in all 32 rows
and the other blocks as schematics, taken with the shell's ``time`` around the command named, and the
whole CI run on a clean clone on 8 cores.

=================================================  =========================  ==========================
run                                                time                       budget
=================================================  =========================  ==========================
one tester read at tt: a read of the previous row  64 s CPU                   90 s on one thread for a
after power-up, then the read (410 ns)                                        read
trim bench at tt, eleven reads                     14.4 min CPU               own aim of 15 min a corner
mismatch bench, one sample (five or six reads)     about 8 min CPU            30 min for five samples
offset bench, one sample (two to four reads)       2.5 to 4 min CPU           none
model bench at tt: block runs, the model's trim    8.5 min CPU on a loaded    own aim of about 5 min a
and sweep, two tester reads                        machine (see below)        corner
model bench at slow or fast: block runs at two     8.1 to 8.9 min CPU on a    own aim of about 5 min a
conditions, two tester reads                       loaded machine             corner
whole CI run (``.ci/run``), 8 cores                see below                  30 min on 8 cores, 120 min
                                                                              on 2 cores
=================================================  =========================  ==========================

The extracted core roughly doubled the time of a read against the schematic core (about 30 s for the
same read), because every pixel brings about 560 coupling capacitors. The benches were shortened to keep
CI within its budget: the two reference pixels are read in one run, one after the other as in a scan,
and the untrimmed start level is interpolated from the offset trim's reads at codes 0 and 6 instead of
being read on its own.

The speed of a read comes from starting each transient from power-up (uic) instead of an operating
point, from a print step of 0.5 ns that does not bound the time step, from the KLU solver in the
transient benches, and from a 24-transistor row driver.

The model bench times were taken while the machine ran other transient benches on all eight cores with
its memory full, and under that load one tester read took about 200 s of CPU against the 64 s above.
Of the bench at tt, the block runs took about 110 s (the slice transients 90 s of it), the model's trim
and sweep in Icarus under 1 s, and the two tester reads the rest. Under a lighter load later, the bench
on a copy with the planted fault took 6.0 min at tt, 6.2 min at slow and 6.5 min at fast.
