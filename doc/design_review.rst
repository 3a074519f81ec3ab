Design review
=============

The plan was reviewed before design work by reviewers who read only the requirements and the plan, and
again after the architecture changed (the rows marked R). A second reading of the plan found the cases
marked S. A review of the first cut's netlists, benches and waveforms, with extra runs at cases the
project did not run, found the cases marked D. A review of the signed-off design, which reran its benches
at corners and mismatch draws that the project does not run and read both trim arrays code by code, found
the cases marked V. Every case below was worked in numbers; the last column names the run that shows the
fix.
Results of the review runs are in ``doc/review_results.rst`` (``make review``); locked rows are run by
``signoff run``.

Severity: serious means a specification row or the function fails; moderate means a budget or margin
breaks; minor means a document or a comment is wrong.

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
   * - D1
     - The integrator's loop gain at 100 kHz fell from 38 to 44 dB at tt and fast to 24 to 26 dB at slow,
       so the trimmed sensitivity drifted with supply and temperature after the trim (2.915 mV/fF at 1.71 V
       and 0 C).
     - serious
     - The ncascode gate floated: its minimum nfet select gate had 0.64 V of drive at 1.71 V and 0 C. The
       ncascode is nfet_01v8_lvt (W 8, L 0.5) with vcn from an lvt diode, the select gate an lvt nfet of
       W 1 with a pfet half, and the pcascode L 0.5 (doc/notes/cascode-gate-float.md). The bench prints
       lf_loop_gain_db. It reads 40.6 dB or more at the three corners and at ff with the capacitors high,
       and 39.0 dB (ss, 1.71 V, 0 C), 38.2 dB (ff, 1.71 V, 85 C, capacitors low) and 37.3 dB (ss with the
       capacitors low) at the other crossings, below the 40 dB aim, because the pfet side has 0.42 V for two devices
       with col at 1.3 V and 1.71 V; a wider pcascode would load the column and cost settling.
     - integrator bench (signoff run, three corners); ``make crossings`` (doc/crossings.rst).
   * - D2
     - A mismatch run of the trim read the sensing pixel 2.78 to 3.03 mV/fF after the trim on its own
       references (four of six below 2.91); xn followed col at 0.33 V/V.
     - serious
     - Two causes. The floating ncascode gate of D1 let xn follow col, so the input nfet's gate-drain
       capacitance added about 2 fF of feedback capacitance that depended on the sample's select gate.
       The benches also read within 0.5 us of power-up, when about 0.4 V stood across Csol and Rsol fed
       40 nA into the virtual ground, which lowered every sensing slope by 0.9% against its references;
       row 0's input now starts at a typical trip point (doc/notes/electrode-start-state.md). The locked
       row sensitivity_mismatch is run by the mismatch bench: a gain trim on each sample's references,
       then the sensing pixel's end-point slope at the frozen codes.
     - mismatch bench, five samples in CI; ``make mismatch``, twelve samples of another draw
       (doc/mismatch.rst).
   * - D3
     - The gain trim had no margin in range or step: the fast corner needed code 15 and still read
       +1.5%, and the step was 3.7 to 4.3% of Cf.
     - serious
     - The gain units are their own cell of 1.33 um (LSB 2.19 fF), and Cf0 (two MIMs of 3.08 um with the
       3.5 fF of the drawn wiring) is centred so that the corners and crossings need codes 2 to 13. The
       step the spread of Cf0 requires is 2.9% with the capacitors low, 3.7% at tt and 4.6% with them
       high, so the quantisation alone can leave 2.3% there, and the 2% aim can be missed at that corner.
       The systematic difference between reference and sensing pixels was the bench start state of D2;
       with it removed the sensing pixel reads the references' slope times the compression within 0.1%,
       and the target carries no further term.
     - trim bench (three corners); ``make crossings`` trims at four crossings; review gain_step.
   * - D4
     - Noise read 0.63 and 0.68 mV against 0.6 (tt, 27 and 85 C).
     - serious
     - Three recorded attempts (doc/notes/follower-noise-band.md): a MIM on the follower output and an RC
       filter on the follower's sink gates band-limit what reaches the holds, and MOS capacitors on vcn and
       vcp filter the cascode-gate bias. The buffer's class-AB output stage freed 35 uA (doc/notes/
       buffer-class-ab.md), part of which the pixel now draws for settling. The estimate also counts the
       kT/C that the buffer input's precharge leaves, shared with the hold it reads.
     - noise bench at 27 and 85 C (signoff run).
   * - D5
     - The integrator's stability was shown only in its integrating loop; the reset loop, in tied to col
       with the column load, read 54.6 deg at slow once it was probed.
     - moderate
     - The reset gate's far end is its own port (rs, tied to col in pixel_core) so the bench breaks the
       reset loop with a second probe; the reset gate's nfet half is nfet_01v8_lvt of W 2
       (doc/notes/reset-loop-margin.md). pm_deg reports the worse of the two loops.
     - integrator bench, integrate_pm_deg and reset_pm_deg (signoff run, crossings).
   * - D6
     - The channel bench read one row twice, so a row change was never judged; with row 0 after row 1,
       settling at slow took 19.7 ns against 15.5 ns.
     - moderate
     - The channel bench takes its phases and row select from the sequencer, which reads row 0 in full
       before the measured read of row 1. In the tester's reads (trim, mismatch and offset benches) the
       row before the measured one in scan order is selected for the first 200 ns but not read (see D7).
       The woken pixel's cascode gates take about 60 fC from vcp and vcn, which 2.5 uA diodes restored
       only after the read; both diodes now run at 10 uA (doc/notes/row-change-bias.md).
     - channel bench settle_ns (signoff run); tester reads.
   * - D7
     - ``make crossings``: after the trim, the sensing pixel read 3.159 mV/fF at ss, 1.71 V and 0 C, and
       3.231 mV/fF at ss with the capacitors low, above 3.09; ``make mismatch``: two of twelve samples
       read 3.158 and 3.162 mV/fF, both trimmed to gain code 5 with a reference error above +2%.
     - serious
     - The reference rows are read as one scan, so row 30 was the first read of its run and row 31 the
       second; at the ss, capacitors-low crossing row 31 read 225.0 mV as the second read and 245.4 mV as
       a first read, and the reference slope came out about 8% low. The difference was the buffer's read
       memory from a precharge too short to reset it (D8). With both precharges at 5 ns a read follows the
       previous one by 0.013% of its reading, and a full read of the previous row before the first
       measured read moved the trimmed reference slope by 0.27% at tt, so the tester's runs keep the
       previous row selected but not read, because that read would double their CPU time
       (doc/notes/reference-scan-first-read.md). The trim now reads 2.957 to 3.010 mV/fF at the four
       crossings with gain codes 2 to 12.
     - ``make crossings`` (doc/crossings.rst); ``make mismatch`` (doc/mismatch.rst); trim and mismatch
       benches (signoff run).
   * - D8
     - With the bench phases on the edges that the sequencer makes from its 200 MHz clock, each precharge
       first lasted 2.5 ns, and row 1 read 163.58 mV after row 0 at 10 fF and 168.05 mV after row 0 at
       150 fF, a memory of 1.15% of the previous reading (tt, extracted core).
     - serious
     - The sequencer cuts half a clock period off the start of the first precharge and of the signal read,
       so both precharges last 5 ns with 2.5 ns to the reads on each side; the same pair of scans reads
       165.868 and 165.816 mV (doc/notes/precharge-length.md). The signal read now ends at 210 ns.
     - tester scans of rows 0 and 1 at Csol 10 and 150 fF on row 0; sequencer bench phase edges.
   * - D9
     - The sequencer's falling-edge flops took slot compares straight from the rising-edge slot counter,
       so the flow met setup at slow by 0.07 ns.
     - moderate
     - Each cut is decoded on the rising edge into a flop and only copied on the falling edge; the same
       phases come out (Icarus, every edge) and the slow setup slack is 0.143 ns, now on the outputs,
       with the slow Liberty at 1.60 V and 100 C.
     - flow bench (signoff run); logic bench phase edges.
   * - D10
     - In the channel bench a second transient after ``reset`` cannot restart the Icarus co-simulation;
       ngspice only warns, and every phase stays low through the second Csol run.
     - serious
     - errcap.channel fails a run on that warning as on an error, and reads both Csol values as rows 1 and 2
       of one co-simulation, so that no run restarts it. XSPICE also lowers trtol to 1 when a code model is
       present; the deck sets it to 3, with which the figures stay within the bench's resolution of a run
       at a tenth of the time step (doc/notes/channel-one-run.md).
     - channel bench (signoff run, three corners): 2.549 to 3.517 mV/fF against 2.527 to 3.498 with the
       bench's own sources at the crossings.
   * - D11
     - Icarus takes an unknown if condition as false, so a flop left out of the reset that reaches no
       output unknown (the running flag, the row counter) passes the reset test.
     - moderate
     - Not fixed: the test counts what it can see. The planted logic fault leaves the start request out of
       the reset, which does reach the outputs, and the reset test catches it.
     - seq bench; fault seq_pending_reset.
   * - D12
     - The model agrees with the transistors within 1.39% at slow, 0.6% inside the model_agreement row,
       because the slice is fitted at gain code 8 and slow trims to code 2; the model's trim there takes
       code 2 where the transistors' takes 3.
     - moderate
     - No change yet; a fit at the trimmed code would need a second slice run at each corner, which the
       CI budget does not hold (doc/cpu_time.rst).
     - model bench (signoff run).
   * - D13
     - Two CI runs of the same tree took 29.1 and 36.8 minutes on 8 cores (180 and 233 minutes of user
       CPU), so the 30-minute budget is not held.
     - serious
     - Not fixed yet. The offset bench (58 of the 180 CPU minutes) is the first place to shorten, for
       example by estimating the offset code from the read at code 0 and the design's step at the gain
       code, then verifying it, which saves one of its three or four reads a sample.
     - doc/cpu_time.rst.
   * - D14
     - The first read of every tester run followed 200 ns of power-up with the phases stopped. At ss with
       the capacitors low a first read of row 0 read 9 mV off, and the reference scan's first read put
       the reference slope 1.8% low there and 0.42% low at tt, because the bias filters take about 600 ns
       to settle at ss. The low references had also hidden that a sensing pixel reads 0.992 of the
       references' slope times the electrode's compression.
     - serious
     - The tester's runs read the previous row once from power-up before the first measured read, at the
       same CPU time, which brings the reference slope within 0.24% of five reads; the sweep leads with a
       read of row 31, so that each point follows two reads; lone reads of row 0 at tt keep a quiet
       100 ns, which is closer there for the start level (doc/notes/warm-up-reads.md). The trim's target
       carries the ratio of 0.992.
     - trim, mismatch and offset benches (signoff run); ``make crossings``.
   * - R9
     - With ff transistors and the capacitors high the target falls mid-step between codes 1 and 2, a
       quantisation of 2.33 to 2.41%, and with the other terms of the sensitivity budget the total reaches
       3.3% of the 3% row.
     - moderate
     - No change. A smaller gain unit (1.22 um) would cut the worst half-step to 2.1% but would need codes
       0.8 to 14.1, leaving no code to spare for mismatch. The trim bench measures every term together:
       the trimmed sensitivity is within 0.7% at the three corners and within the figures of
       doc/crossings.rst at the crossings.
     - trim bench; ``make crossings``.
   * - R10
     - The tester aimed the output at 0.35 V, and with the offset step of 21.8 mV at capacitor-high half
       the trims could land above 0.35 V.
     - serious
     - start_v is the signal hold before the excitation edge. The tester's read shift was calibrated again
       on the extracted core at the three corners (now zero), so it aims the output at 0.30 V; trimmed
       start levels are within 0.325 V at the corners and over the mismatch run.
     - trim and offset benches (signoff run).
   * - R11
     - A bench switch that emptied Csol until 3 ns before the excitation rose put 5 pF on the input in
       reset, which the reset loop needed about 40 ns to charge.
     - moderate
     - The switch is gone; row 0's input starts at 0.6 V by an initial condition, so it barely moves at its
       reset and Csol holds no DC voltage at the read.
     - trim bench sensing against reference slope (doc/notes/electrode-start-state.md).
   * - R12
     - The reset loop's margin depends on the reset gate's resistance into the input, which the plan did
       not size; at 10 kOhm the margin would be 19 to 34 deg.
     - moderate
     - The gate is an lvt nfet of W 2 with a pfet half (D5); the bench measures the reset loop.
     - integrator bench reset_pm_deg, 69 deg or more at the corners and crossings.
   * - R13
     - The buffer's class-AB output stage is biased from vpre through the lvt nfet's threshold, so its
       quiescent current moves from 0.68 to 1.66 of typical and the phase margin could fall near 55 deg.
     - moderate
     - No change: the buffer bench reads 60.9 deg at worst at the corners and 60.6 deg at the crossings.
     - buffer bench pm_deg (signoff run, crossings).
   * - R14
     - The buffer only ever sees a step from vpre, not a true 450 mV step, and a true step would miss 40 ns.
     - moderate
     - No change: every read in operation starts from the precharge, and the bench reads the far hold after
       the near one through that precharge, as the channel does. The row is held on that sequence.
     - buffer bench settle_ns.
   * - V1
     - The gain-trim array was not binary. The pixel bench's read of Cf at every code of the drawn core
       gave bit weights of 1.74, 4.89, 9.43 and 18.66 fF at tt, the series-pair LSB at 65 to 75% of its
       binary weight, and steps of up to 6.6 to 6.9% of Cf; a target inside such a step kept up to 2.8% of
       the 3% window, and the slow corner read 1.9% low after the trim.
     - serious
     - Each bit is one, two or four cells of one gain unit (1.24 um), every unit reaches in by the same
       metal4 stub, and the series node of bit 0 runs clear of the code lines, with its two cells (1.31 um)
       sized so that bit 0 is half of bit 1 (doc/notes/trim-array-binary.md). Every bit is within 0.6 to
       0.9% of its binary weight at the three corners, and the trim now reads 3.004 to 3.019 mV/fF. The
       largest step stays at 4.2 to 4.8% of Cf, at code 0: fifteen steps of at most 3% span at most
       1.03^15 = 1.558, so no 4-bit array meets that aim and the range row (1.6) together, and the step row
       stands in signoff/pending with its best figure.
     - pixel bench rows gain_trim_binary, gain_trim_step and gain_trim_range (signoff/pixel_core.toml,
       three corners); trim bench (signoff run).
   * - V2
     - The offset array was not binary either: start-level steps of 5.2 to 27.3 mV at tt, so the trim could
       leave 13.7 mV. The trim also aimed at a start level read with the excitation stopped, which lies 5.5
       to 9.1 mV above the hold that the rows judge, by a different amount at each corner.
     - moderate
     - The offset array is built as the gain array (unit 1.19 um, bit-0 cells 1.26 um), its steps now
       within 0.07 LSB in capacitance. The trim reads the start level with the falling edge held, so that
       the rising edge's residue is in it, and aims 12.7 mV low for the solution resistance's drift until
       the hold closes (doc/notes/start-level-aim.md). It takes the code from one read at the nominal code
       and the step, and verifies it.
     - pixel bench row offset_trim_dnl; ``make offset-sweep`` (doc/offset_sweep.rst, steps within 0.24 to
       0.36 of a step at the three corners); trim and offset benches (signoff run).
   * - V3
     - The raw sensitivity was centred low: the nominal gain code 8 read 2.79 mV/fF at tt, where the trim
       picks code 6, and ff at 1.89 V and 0 C with the capacitors high read 2.32 mV/fF, 3% above the
       function rows' floor.
     - moderate
     - The nominal codes are the codes that the trim sets at tt (gain 6, offset 5), so the untrimmed channel
       reads about 3.0 mV/fF at tt.
     - channel bench rows function_typical and function (signoff run).
   * - V4
     - The references and the monitor were kit capacitors with MF copies, which share one mismatch draw,
       so each took the mismatch of one unit cell, about six times too much for 35 units.
     - moderate
     - Each unit cell of the references, the monitor and the trim arrays is an instance of its own, as it is
       drawn.
     - mismatch bench (signoff run); ``make mismatch`` (doc/mismatch.rst, reference errors 0.18 to 1.0%
       against -0.45 to 1.25% before).
   * - V5
     - The README's first command failed on a fresh clone: ``make trim`` stopped because the drawn core that
       the configuration simulates had not been built.
     - serious
     - The layout is a file target of its Magic script and the benches' extraction a file target of the
       layout, and every target that simulates depends on them.
     - ``make trim`` and ``make test`` on a fresh clone with an empty HOME.
   * - V6
     - The results came from an earlier design, three rows claimed more than their runs, and the nominal
       codes and vpre's source were wrong.
     - minor
     - Tables rewritten from the signoff run, rows qualified, codes and vpre corrected.
     - ``make results``.
