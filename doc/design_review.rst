Design review
=============

The plan was reviewed before design work by reviewers who read only the requirements and the plan, and
again after the architecture changed (the rows marked R). A second reading of the plan found the cases
marked S. Every case below was worked in numbers; the last column names the run that shows the fix.
Results of the review runs are in ``doc/review_results.rst`` (``make review``); locked rows are run by
``signoff run``.

Severity: serious means a specification row or the function fails; moderate means a budget or margin
breaks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The lvt follower with its body on vss has a gain of 0.84 to 0.87, so the slow corner misses the
       untrimmed and trimmed sensitivity and the column runs out of headroom.
     - serious
     - The follower (nfet_01v8_lvt W 40 L 1) sits in an isolated p-well with its body on fol.
     - review follower_gain (incremental gain at least 0.95, three corners); channel raw_sens at slow;
       trim at slow.
   * - 2
     - A self-biased inverter budgeted at typical only loses gm at slow, and idle pixels load the column
       through their feedback capacitors (2.3 pF), so 1% settling takes 41 to 65 ns.
     - serious
     - Each pixel's feedback node fb joins col through a connect gate only when selected, so the
       column is about 0.6 pF. The inverter's pfet gate is coupled to the input and set from a mirror
       (vbpix) during reset, so its quiescent current (70 to 85 uA) does not depend on supply and
       thresholds.
     - integrator bench (crossover and phase margin, three corners); channel settle_ns and idd_ua.
   * - 3
     - A 1.8 fF gain unit is below the kit's MIM width, and small units move more over the MIM corners
       than Cf0, so the gain step reaches 3.8%.
     - serious
     - One unit cell U (1.17 um) for the trim units, references and monitor; the gain LSB is two U in
       series. Cf0 is two large MIMs (see A1), so the step relative to Cf still grows at the slow corner.
       Still open: the largest step, from code 0 to 1, is 3.7 to 4.3% of Cf against a 3% aim, because
       the range must cover the MIM spread of Cf0 (+18%, -16%) in 15 codes, and the step is largest
       where Cf is smallest. The trimmed sensitivity (2.91 to 3.09 mV/fF) is met at every corner.
     - review gain_step (step per code, three corners); trim at slow and fast.
   * - 4
     - An offset unit with the MIM's absolute error covers only 290 mV at the fast corner.
     - serious
     - Offset units are built from U; with fb reset to vfb (S2, S3) the untrimmed spread is small, and
       the offset LSB is U/2 (see R3).
     - trim and offset benches at every corner and over mismatch (start_untrimmed_v, code, start_v).
   * - 5
     - An offset plate driven by a pfet from vaux (0.6 V) never turns on.
     - serious
     - Each plate has an nfet to vaux and an nfet to vss, driven by non-overlapping phases of the code
       driver.
     - review offset_step (step at code 6 against 6 U/2 vaux G/Cf, plate within 1 mV of vaux); review drivers
       (up and dn gaps).
   * - 6
     - A settling figure from a fitted line cannot fail (a 12 ns time constant reads 29 ns).
     - serious
     - Settling is taken on the difference of the 150 fF and 10 fF signal-hold waveforms against its
       value when the hold opens, in errcap.settling.
     - tests/test_settling.py and tests/test_channel_post.py; channel settle_ns at every corner.
   * - 7
     - The noise estimate counted the tracking path once.
     - moderate
     - out_mv_rms is the root of 2 v_track^2 + 2 v_buffer^2 + kT/C of both holds (errcap.noise).
     - tests/test_noise.py; noise bench at 27 C and 85 C.
   * - 8
     - The buffer input remembers the last hold it read (9 mV at 2% input capacitance).
     - moderate
     - The buffer input, its first-stage output and its output are precharged to vpre before each read.
     - buffer bench read_memory_mv.
   * - 9
     - pfet_01v8 thresholds of 0.85 to 1.06 V leave a pfet-input buffer no range at 0.85 V and a
       transmission gate nearly off in mid-rail at slow.
     - serious
     - The buffer pair is W 36 L 0.15 in weak inversion over a 32 uA tail of W 170, folded into a
       cascoded nfet mirror; transmission gates use nfet_01v8_lvt halves.
     - review buffer_dc at slow; review switch_ron and pixel_switches.
   * - S1
     - Under a 10 MHz excitation a rising edge lands in the reference sample and pulls the column
       down by about 0.45 V at 150 fF.
     - serious
     - The excitation rises at 30 and 130 ns and falls at 80 and 180 ns; smp_ref is 45 to 60 ns, inj at
       65 ns and smp_sig 70 to 115 ns.
     - channel bench: two consecutive reads under continuous excitation, the second measured.
   * - S2
     - A trim repeated at each corner's own supply and temperature hides the drift of the start level
       (a 45 mV drop from 1.80 V to 1.71 V, plus the follower's Vgs over temperature).
     - serious
     - The trim runs once for each process at 1.80 V and 27 C and its codes are frozen; fb is reset to
       vfb, a follower replica above vref, so the start level no longer follows the inverter's trip
       point or the follower's Vgs.
     - trim bench: codes set at 1.80 V and 27 C, figures at the corner's supply and temperature.
   * - S3
     - With the offset array moving the column up, the reference hold clips near ground and no longer
       carries the reset noise, so it is not cancelled.
     - serious
     - fb is tied to vfb during reset; the array moves the column down, so the reference hold lies
       above the start level.
     - trim bench reference level; noise bench.
   * - A1
     - A unit cell moves by +28% and -23% over the MIM corners, so a 14 U feedback capacitor takes the
       untrimmed sensitivity across the whole window of the function rows.
     - serious
     - Cf0 is two MIMs of 3.17 um (+18%, -16%).
     - channel raw_sens at every corner.
   * - A2
     - The trim bench at fast read 2.88 mV/fF after a trim to within 0.4% at 1.80 V and 27 C, because the
       integrator's loop gain was only 22 to 26 dB hot (input pfet in triode, short cascodes), so the
       charge left on the input moved with temperature.
     - serious
     - Longer input devices and cascodes, a wide input pfet, and a pcascode gate that leaves it 0.2 V;
       loop gain 33 to 43 dB at full scale.
     - trim bench at every corner.
   * - A3
     - The excitation's rising edge, 10 ns before the end of reset, left a Csol-dependent step on fb at
       the slow corner through minimum-width reset gates, so the start level reached 0.352 V at 150 fF.
     - serious
     - Reset gate from in to col 1 um and from fb to vfb 2 um wide.
     - trim bench start_v at slow.
   * - R1
     - The gain trim covers the path gain A only from 0.90 to 0.98, and the hold-to-buffer charge
       sharing takes A near 0.87 at slow, so the code goes below 0.
     - serious
     - Cf0 was re-centred on the measured path gain (0.91 to 0.94 read gain).
     - trim codes at every corner; channel raw_sens at slow.
   * - R2
     - A pfet pair of L 0.25 or longer cannot follow 0.85 V at 1.71 V and 0 C.
     - serious
     - Short wide pair in weak inversion with a 0.1 V tail (row 9).
     - review buffer_dc at slow.
   * - R3
     - The offset trim read the start level at code 15, which is below the follower's range at tt and
       slow, so the chosen code overshoots by 80 to 250 mV.
     - serious
     - Offset LSB of U/2, vref 0.35 V, the step taken between codes 0 and 6, and a verify read with its
       neighbour.
     - trim and offset benches; review offset_step.
   * - R4
     - A buffer with a 30 MHz GBW and 60 degrees needs 42 to 55 ns to settle 450 mV to 1 mV.
     - serious
     - The buffer's second stage is nfet_01v8_lvt, so each read starts with its first-stage output near
       its level. With the class-AB output stage it settles in 29.8 to 35.5 ns at 32 to 35 MHz and 61 to
       70 degrees.
     - buffer bench settle_ns and pm_deg (35.5 ns at worst, at slow).
   * - R5
     - The sensitivity budget had no margin and no term for drift after the trim.
     - moderate
     - The trim bench reports the sensitivity at the corner's own supply and temperature with the codes
       from 1.80 V and 27 C, so the drift is in the figure.
     - trim bench at slow and fast.
   * - R6
     - Twelve to fourteen full-channel reads per trim at 90 s each exceed 15 minutes a corner, and 20
       mismatch samples exceed the CI budget.
     - moderate
     - Reads start from power-up with KLU and a print step that does not bound the time step, the row
       driver is 24 transistors, and the tester reads only what it needs.
     - doc/cpu_time.rst.
   * - R7
     - The .ac and .noise operating point of the integrating state fell to the reset bias.
     - moderate
     - Noiseless 1 GH paths set col a chosen level above the trip point; the loop gain is taken at two
       levels.
     - integrator and noise benches.
   * - R8
     - The settling budget was stated against the 35 ns to the end of smp_sig, not the 30 ns limit.
     - minor
     - The budget is the specification's 30 ns (15 ns stretch).
     - channel settle_ns.
