Real-number model
=================

model/errcap_channel.sv is an event-driven model of the whole channel in SystemVerilog reals, for
Icarus (``iverilog -g2012``). It takes the read phases, the row select and the codes from the sequencer
and gives the buffer output as a real. Its parameters are fitted at each corner from short transistor
runs of the blocks (errcap/model.py), so the model stands for the extracted design at that corner and at
that supply and temperature.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - direction
     - use
   * - rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig
     - in
     - read phases from the sequencer, with the edges that benches/phases.sp also drives (rst 0 to 37.5
       ns, smp_ref 45 to 57.5, inj 65 to 202.5, smp_sig 70 to 112.5, pre 117.5 to 122.5 and 165 to 170,
       rd_ref 125 to 162.5, rd_sig 172.5 to 210 of each 200 ns read)
   * - exc
     - in
     - excitation level, 1 for 200 mV
   * - sel[31:0]
     - in
     - one-hot row select, read from the row that is selected when rst falls
   * - gain_code[3:0], offset_code[3:0]
     - in
     - trim codes
   * - out
     - out (real)
     - buffer output (V)

``set_csol(row, farads)`` sets the solution capacitance of a sensing row (rows 0 to 29, 80 fF until
set). ``+params=FILE`` names the parameter file, one ``name value`` a line in SI units. A name that the
model does not know, a name given twice, a line it cannot read and a missing name are fatal errors.
``+seed=N`` seeds the noise (1 by default). model/read_bench.sv is the testbench through which the
tester's code reads the model.

Equations
---------

A row's source capacitance is the electrode's series combination for a sensing row and the reference
capacitor for rows 30 and 31:

.. math::

   C_s = \frac{C_{sol}}{1 + C_{sol}/5\,\mathrm{pF}} \quad (\text{rows 0 to 29}), \qquad
   C_s = C_{ref,30},\ C_{ref,31}

Every charge that reaches the input moves the column by that charge over the effective feedback
capacitance, which carries the finite gain A of the integrator loop:

.. math::

   C_{f,eff} = C_f(g) + \frac{C_f(g) + C_{in}(g) + C_s}{A}

The read of a row runs as follows, with E = 200 mV.

* When rst falls, col starts at ``col_reset``. If the excitation moved during that reset, a residue of
  ``sensing_reset_q + sensing_reset_share`` E C\ :sub:`s` (a sensing row) or
  ``reference_reset_share`` E C\ :sub:`s` (a reference row) is added.
* When inj rises, the offset plates take ``inj_q + offset_code`` ``offset_q`` from the input, and the
  drift that the excitation has caused since the reset (``sensing_drift_q + sensing_drift_share`` E
  C\ :sub:`s`, or ``reference_drift_share`` E C\ :sub:`s`) is added.
* An excitation edge while the row integrates moves the input by E C\ :sub:`s`, plus ``sensing_track_q``
  for a sensing row or times (1 + ``reference_track_share``) for a reference row.
* col follows each move with a first-order step, ``settle_delay`` after the event and with time constant
  ``settle_tau``.
* The follower gives fol = ``fol_gain`` col + ``fol_offset``. Each hold tracks fol while its switch is
  closed and keeps ``hold_gain`` fol plus its pedestal when the switch opens, with a Gaussian sample of
  ``hold_noise_v``.
* pre sets out to ``precharge_v``, and rd_ref and rd_sig set out to ``read_gain`` times the hold plus the
  read's offset and a Gaussian sample of ``read_noise_v``.

The noise figures are set so that the reading carries the noise estimate of the noise bench. The hold
figure is the tracking path's correlated-double-sample rms over the square root of two combined with the
hold's kT/C, and the read figure is the buffer's correlated-double-sample rms over the square root of two
combined with the shared kT/C of the buffer input's precharge.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - name
     - unit
     - source
   * - cf_0 to cf_15
     - F
     - AC run of the extracted pixel core at each gain code, col driven at 0.9 V, current at in (0.6 V)
   * - cin_0 to cin_15
     - F
     - the same core with in driven and col held, less cf of the code
   * - c_reference_30, c_reference_31, c_monitor
     - F
     - AC run of refcaps from the excitation into a meter
   * - loop_gain
     - .
     - slice reads at Csol 10 and 150 fF: the column steps after the edge, solved for A together with
       sensing_track_q
   * - col_reset
     - V
     - slice read without excitation, col at the reference sample
   * - inj_q, offset_q
     - C
     - slice reads without excitation at offset codes 0 and 7, col from the reference sample to the edge
   * - sensing_reset_q, sensing_reset_share
     - C, .
     - col at the reference sample of the two Csol reads, against col_reset
   * - sensing_drift_q, sensing_drift_share
     - C, .
     - col from the reference sample to the edge in the two Csol reads, less the offset charge
   * - sensing_track_q
     - C
     - with loop_gain
   * - reference_reset_share, reference_drift_share, reference_track_share
     - .
     - slice read of row 31 after row 30, the same three intervals
   * - settle_tau, settle_delay
     - s
     - line fit of the log of the remaining column step (150 fF read less 10 fF read) where 2 to 50 % of
       it remains
   * - fol_gain, fol_offset
     - ., V
     - line through col and fol at the reference and signal samples of the five slice reads
   * - hold_gain, hold_sig_pedestal, hold_ref_pedestal
     - ., V
     - signal hold at the start of its read against fol at its sample (line), reference hold against fol
       at its sample with the same gain (mean)
   * - read_gain, read_ref_offset, read_sig_offset
     - ., V
     - out at the ends of both read windows against the holds at the starts, one gain and an offset for
       each hold (least squares)
   * - precharge_v
     - V
     - out at the end of the first precharge
   * - hold_noise_v, read_noise_v
     - V
     - the noise bench's deck and estimate (errcap/noise_post.py) with the slice in place of the column

Block runs
----------

errcap/model.py runs three decks at each set of conditions, each through the corner's header and the
bench's netlist, with the drawn pixel core extracted:

* The capacitance deck (AC at 1 MHz): refcaps and the monitor, the feedback and input capacitance of the
  pixel core at the 16 gain codes, and the column capacitance of an idle pixel.
* The slice, benches/slice.sp in place of spice/column.sp under the channel's own sources: the code
  driver, rows 0, 30 and 31 with their row drivers and cores, and rows 1 to 29 and the column wire
  lumped as 29 idle pixels and 32 wire pieces on col. Five transients at the nominal gain code (6): row
  0 at the nominal offset code (6) with Csol 10 and 150 fF, row 0 without excitation at offset codes 0
  and 6, and row 31 after row 30. In each the measured read follows two reads of the previous row, not one as in the tester. The
  lumped capacitance holds col near ground while the supply ramps, where the idle pixels of the full
  column lift it to about 0.9 V, so the first read of a slice run ends far out of range and the buffer
  would carry some of it into the next read.
* The noise bench's deck with the slice in place of the column. The idle reference inputs of the slice
  are held at 0.6 V through 1 GH as the deck holds row 0's, and a 1 TOhm shunt on every node gives the
  floating electrodes of the lumped rows an operating point. It adds noise only below the band of the
  run.

An operating point that dynamic gmin stepping gives up on and true gmin stepping then reaches is
accepted. Every other ngspice error fails the fit.

The bench
---------

The ``model`` bench (``python3 -m errcap.model``) fits the parameters at the corner's supply and
temperature (model_params.txt) and at the trim's 1.80 V and 27 C (model_params_trim.txt at slow and fast).
It then runs errcap/tester.py's own trim_gain, trim_offset and sweep on the model through
``ModelBench``, which has the methods of tester.Bench and reads the model in Icarus, and prints the
model's figures (sens_mv_per_ff, inl_pct_fs, start_v, gain_code, offset_code). Last, it reads the
transistors at the model's codes in one scan of rows 0 and 1 with Csol 10 and 150 fF and compares the
end-point slope of those two reads with the model's own scan of the same rows:

.. math::

   \mathrm{sens\_err\_pct} = 100\,\frac{|S_{model} - S_{transistor}|}{S_{transistor}}

The row model_agreement holds sens_err_pct to 2 % at every corner, and the project's row
model_sensitivity holds the model's trimmed sensitivity to 2.91 to 3.09 mV/fF at tt, where the planted
fault below is judged. The bench exits non-zero when a simulation,
the compile, a parse or the fit fails.

Results
-------

Figures of the model bench in the signoff run of continuous integration (``signoff run
signoff/errcap.toml`` in ``.ci/run`` on a clean clone), with the span of each run's folder while signoff
kept 8 cores busy.

======  ====  ======  ==============  ==============  =================  =============  ======  =======  ========
corner  gain  offset  sens_mv_per_ff  model end       transistor end     sens_err_pct   inl     start_v  time
        code  code    (model, 5 pt)   point (mV/fF)   point (mV/fF)                     (% FS)  (V)      (min)
======  ====  ======  ==============  ==============  =================  =============  ======  =======  ========
tt      6     6       3.0139          3.0122          3.0010             0.373          0.561   0.2954   4.5
slow    2     5       3.0044          3.0031          3.0357             1.075          0.568   0.2740   5.8
fast    11    9       3.0395          3.0323          2.9959             1.216          0.416   0.2924   6.3
======  ====  ======  ==============  ==============  =================  =============  ======  =======  ========

The row model_agreement is met at the three corners and model_sensitivity at tt. The slice is fitted at
the nominal codes (gain 6, offset 5). The model's trim chooses the transistor trim's gain code at every
corner, and offset code 6 against 5 at tt and 9 against 7 at fast, where its held start level at code 5
reads 0.335 V against the transistors' 0.315 V. The largest error, 1.216 % at fast, leaves 0.78 % of the
2 % row.

Two earlier versions of the slice were run. With rows 0 and 31 drawn and the measured read after a
single read of the previous row, sens_err_pct was 0.022 % at tt, but the model's reference reads
followed a first read of row 0 from power-up, which does not settle, and read 3 % high. With row 30
added and the part of the idle pixels to the supply on vdd, sens_err_pct was 1.72 % at slow and 0.61 %
at fast, and the slice took twice as long.

The model's start level is that of a settled follower, and it is not judged. Against the transistors'
signal hold just before the edge in the bench's two tester reads it reads about 7 mV high at tt, 14 to
21 mV low at slow and 24 to 28 mV high at fast. Part of it is known: in the transistors the signal hold,
when its switch closes at 70 ns, shares the charge of the previous read with the follower's filter
capacitor, and at the edge the hold still carries some of it. The rest was not traced. The reading is not
affected by the first part, because the hold settles long before the signal sample.

The reference rows share one fit, from a read of row 31, and their charges are taken in proportion to the
reference capacitor, so row 30 (25 fF) reads 6 to 7 mV below the transistors at tt. At tt the model's
reference slope at code 6 is 0.75 % below the transistor trim's, and both trims choose code 6. A
difference of this size can move the model's gain code by one step from the transistor trim's. The
comparison is made at the model's codes, so it does not enter sens_err_pct.

Code tables and column scan
---------------------------

``make model-tables`` writes doc/model_tables.rst, the end-point sensitivity and the start level for each
of the 16 by 16 gain and offset codes at each corner, and ``make model-scan`` writes doc/model_scan.rst, a
scan of the 32 rows at each corner's trimmed codes with a Csol pattern over the sensing rows. Both are
generated by scripts/model_runs.py from the model with the parameters of a model bench run in
build/model/CORNER, which they start when none is there.

Planted fault
-------------

tests/faults/reference_unit_count.patch draws the 125 fF reference with 38 unit cells instead of 35. The
trim still takes it as 35 units, so it sets the gain about 10 % low, and the row model_sensitivity fails.
A copy with the patch applied gave 2.713 mV/fF at tt (gain code 9), 2.668 mV/fF at slow (code 5) and 2.707 mV/fF at fast (code 14), with the transistors at those codes within 1.1 % of the model. With 40 unit cells the gain code at fast would run
past 15 and the trim would stop with an error instead of giving a figure. At tt, 40 cells gave 2.53 mV/fF.
