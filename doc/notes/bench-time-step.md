# Time step of the tester's reads

The tester's decks ran `tran 0.5n ...` on the understanding that the print step does not bound the time
step. ngspice takes the largest step as the smaller of the print step and a fiftieth of the run, so every
read advanced by 0.5 ns at most, about two time points a nanosecond even between the phase edges. A read
of row 0 at tt (gain code 8, offset code 7, Csol 80 fF, extracted core) with a largest step of:

| largest step | time points | analysis (s) | reading (mV) | hold before the edge (V) |
|---|---|---|---|---|
| 0.5 ns | 1214 | 73.0 | 119.893 | 0.28760 |
| 1 ns | 856 | 48.7 | 119.787 | 0.28764 |
| 2 ns | 697 | 42.4 | 119.605 | 0.28755 |
| 5 ns | 624 | 40.9 | 119.189 | 0.28804 |

The reads now run with a largest step of 1 ns, which costs a third less and moves a reading by 0.1 mV
(0.09%). Longer steps move the reading by more than the trim's resolution. The block runs of the model
bench take the same step.

Against a run at trtol 1 with a largest step of 0.1 ns, a reference scan at tt (rows 30, 31 and a held
read of row 0, gain code 6, offset code 5, binary arrays) reads at trtol 7 and 1 ns the reference slope
0.22% high (303.92 against 303.25 mV over the 28 U between the references) and row 0's held output
0.6 mV high; at trtol 3 it reads 0.05% and 0.1 mV high. The channel bench found trtol 3 to cost about a
fifth more time points, which would take most of the margin left in the CI budget, so the tester's runs
keep trtol 7. Both references and the sensing rows carry an error of the same sign, so the trim's own
error is smaller than the slope's.
