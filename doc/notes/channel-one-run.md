# Channel bench in one run

The channel bench (errcap.channel with benches/channel.sp) simulates the whole channel, with the
extracted pixel core in all 32 rows, in one ngspice run of 622 ns. The read sequencer (rtl/seq.sv)
runs in Icarus through d_cosim and scans from row 0. Row 0 is read from 10 ns together with the
power-up, row 1 from 210 ns and row 2 from 410 ns. Row 1's electrode has a Csol of 150 fF and row 2's
10 fF, and every other electrode keeps 80 fF. Every phase and row select reaches its pin from the
sequencer through a dac_bridge with 0.2 ns edges and 100 ohm (phases) or 1 kOhm (row selects).

Before, each Csol had a run of its own (422 ns, read in row 1), because the Icarus shim cannot start
a second simulation in one ngspice process.

## Figures

| figure | taken from |
| --- | --- |
| raw_sens_mv_per_ff | readings of rows 1 and 2 (out at the end of the signal read less out at the end of the reference read), their difference over 140 fF |
| settle_ns | signal hold of row 1's read less that of row 2's read moved back by one read period (200 ns), from the excitation edge to the hold opening, within 1% of its step |
| idd_ua | mean supply current over row 1's read (210 to 410 ns) |
| idd_column_ua, idd_read_ua, idd_buffer_ua, idd_bias_ua | each block's supply meter over row 1's read |

The 150 fF read comes first, so the read that the settling row names and that gives the supply figures
is the same read as before, row 1 after a full read of row 0. Only the 10 fF read moves, to the third
read after power-up. In a run at tt with the order reversed, the 150 fF read in row 2 gave a supply
current of 313.42 uA against 314.99 uA in row 1 and a settling time of 23.497 ns against 23.369 ns,
while the sensitivity changed by 0.0014 mV/fF.

channel_post also reads the dac_bridge outputs of the seven phases and of the row selects of rows 0
to 3. Every edge must cross half its swing within 2 ps of a clock edge plus 101 ps (1 ps in d_cosim
and half of the 0.2 ns ramp). The row select, the end of the signal sample and the ends of both read
phases of rows 1 and 2 must also lie at the times from which the readings and the settling are taken.

## Sequencer clock

The clock was an analog pulse with 0.2 ns edges through an adc_bridge. Each of its 80 edges in a read
sets breakpoints, after which ngspice cuts the next step to a tenth, and the bridge only sees a
crossing at the first time point after it, so the phases came 40 to 51 ps after their clock edges,
depending on the step. The clock is now a d_source whose edges errcap.channel writes
(channel_clock.txt, rising at 5 ns and every 5 ns after). Its events force no analog time points, and
every phase edge comes exactly 1 ps after its clock edge.

The options below were run at tt on the one-run deck, with the time points and iterations from
ngspice's `rusage all`. CPU time is that of the ngspice process alone, of which loading the devices
takes about two thirds. The reference is the d_source clock with trtol 1 and a time step of at most
0.1 ns. Each of the two runs of 422 ns before took about 3,030 time points and 10,000 iterations.

| clock and setting | time points | iterations | CPU (s) | raw_sens_mv_per_ff | settle_ns | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| analog pulse, trtol 7 | 4446 | 14653 | 245 | 2.7870 | 23.379 | 315.03 |
| analog pulse, trtol 1 | 5659 | 18499 | 302 | 2.7787 | 23.377 | 315.01 |
| d_source, trtol 7 | 2340 | 7899 | 126 | 2.7700 | 23.369 | 315.07 |
| clock inside the d_cosim wrapper, trtol 7 | 2340 | 7906 | 122 | 2.7700 | 23.369 | 315.07 |
| d_source, trtol 3 (in use) | 2845 | 9816 | 178 | 2.7773 | 23.369 | 314.99 |
| d_source, trtol 1 | 3726 | 12397 | 204 | 2.7765 | 23.365 | 315.01 |
| reference | 7959 | 23265 | 394 | 2.7776 | 23.377 | 315.02 |

The resolution of the bench is taken as the largest distance of the analog-clock bench from the
reference at the three corners: 0.0114 mV/fF, 0.015 ns and 0.09 uA (0.07 uA for a block's share).

| corner | analog pulse, trtol 7 | d_source, trtol 7 | d_source, trtol 3 |
| --- | --- | --- | --- |
| tt | +0.0094 mV/fF, +0.002 ns, +0.01 uA | -0.0076 mV/fF, -0.008 ns, +0.05 uA | -0.0003 mV/fF, -0.008 ns, -0.03 uA |
| slow | +0.0114 mV/fF, -0.015 ns, +0.09 uA | +0.0080 mV/fF, -0.029 ns, -0.02 uA | -0.0036 mV/fF, -0.009 ns, -0.06 uA |
| fast | -0.0009 mV/fF, +0.002 ns, +0.07 uA | -0.0019 mV/fF, -0.006 ns, +0.34 uA | -0.0006 mV/fF, -0.006 ns, +0.04 uA |

At trtol 7 the d_source clock halves the time points, but without the clock's breakpoints the steps
after the phase edges grow until a reading moves by up to 2 mV (row 1 at tt, 309.45 against 311.35 mV
in the reference), and settling at slow and the supply current at fast leave the resolution. At trtol
3 every figure at every corner stays within the resolution of the reference, so the deck sets xtrtol
to 3. The clock inside the d_cosim wrapper gives the same time points and figures as the d_source, to
the last digit, and is not used, because the d_source leaves the wrapper as it is and keeps the clock
in the deck.

Without clock breakpoints, ngspice sometimes rejects a step after d_cosim has already run Icarus to
its end, and the shim prints "Error: time reversal" (14 to 27 times a run, each under 0.5 ns). Icarus
then waits until ngspice has caught up, and the outputs keep their times. A run of the final deck
that saved the bridge outputs had every phase and row select edge of the 622 ns within 0.001 ps of a
clock-only run without reversals. errcap.channel therefore accepts a reversal shorter than half a
clock period, into which no clock edge can fall, and fails the run on any other error. channel_post
checks every edge as described above.

## CPU time

CPU time is the user and system time of `signoff sim signoff/errcap.toml channel --corner NAME`, with
single-thread ngspice on the extracted core, on a shared machine.

| corner | two runs of 422 ns, analog clock | one run of 622 ns, analog clock | one run of 622 ns, d_source at trtol 3 |
| --- | --- | --- | --- |
| tt | 371.9 s | 249.1 s | 165.3 s |
| slow | 368.4 s | 244 s (ngspice alone) | 163.2 s |
| fast | 339.3 s | 242 s (ngspice alone) | 174.4 s |
| three corners | 18.0 min | about 12.3 min | 8.4 min |

## Results before and after

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| raw_sens_mv_per_ff | 2.7900 | 2.7773 | 2.3656 | 2.3371 | 3.2722 | 3.2779 |
| settle_ns | 23.413 | 23.369 | 16.574 | 16.348 | 26.001 | 26.026 |
| idd_ua | 315.01 | 314.99 | 276.41 | 276.27 | 365.77 | 365.76 |
| idd_column_ua | 105.12 | 105.12 | 96.80 | 96.69 | 129.92 | 129.91 |
| idd_read_ua | 19.63 | 19.60 | 18.60 | 18.61 | 20.30 | 20.29 |
| idd_buffer_ua | 132.16 | 132.16 | 104.56 | 104.52 | 155.98 | 155.99 |
| idd_bias_ua | 58.11 | 58.11 | 56.46 | 56.45 | 59.57 | 59.57 |

Before is the two-run bench with the analog clock, after is the bench as it stands. The one-run deck
with the analog clock gave 2.7870, 2.3521 and 3.2776 mV/fF, 23.379, 16.342 and 26.034 ns and 315.03,
276.42 and 365.79 uA at tt, slow and fast.

Every move beyond the resolution has one of two causes. The first is the place of the 10 fF read.
The same 10 fF electrode read 1.8 mV higher as the third read after power-up than as the second at
slow (a run with 10 fF in both rows), and only 0.04 mV of that came from the 150 fF read before it, so
the channel's offset is still moving between the second and the third read there. This lowers the
sensitivity at slow by 0.0135 mV/fF. With the 10 fF read taken from row 1 of that run, the final deck
gave 2.3501 mV/fF and 16.560 ns, against 2.3371 mV/fF and 16.348 ns from row 2. The hold of the later
read rises 6 to 8 mV more over the settling window, which shortens settling by 0.21 ns at slow and
moves it by -0.034 ns at tt and +0.033 ns at fast (analog clock). The second cause is the time step. The analog
clock put the sensitivity 0.0094 mV/fF above the reference at tt and 0.0114 mV/fF above it at slow,
and the supply current 0.09 uA above it at slow, while the bench now lies within 0.0036 mV/fF and
0.06 uA of the reference. This accounts for the rest of the sensitivity at tt (-0.0127 mV/fF in all)
and at slow (-0.0285 mV/fF in all) and for the supply current and column share at slow (-0.14 and
-0.11 uA).
