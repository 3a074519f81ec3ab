errcap datasheet
================

errcap is one column channel of a capacitive-sensing pixel array on SKY130, for imaging bacteria on a
lab-on-chip electrode array. Each of its 32 pixels integrates the charge that a 10 MHz, 200 mV excitation
pushes through the solution capacitance Csol of its electrode. A column source follower copies the selected
pixel onto a reference and a signal sample-and-hold, and a unity-gain buffer reads both into 2 pF; the
reading is the signal sample minus the reference sample. Rows 0 to 29 are sensing pixels and rows 30 and
31 reference pixels with 25 fF and 125 fF on chip. A production trim sets the gain and the start level of
the column from the reference pixels, scaled to absolute by a scribe-line monitor, and gives 3.0 mV/fF
over Csol of 10 to 150 fF. A sequencer makes the read phases and the row select from a 200 MHz clock.

::

   exc --+-- electrode (one per sensing pixel) ---------------+
         +-- 25 fF reference --+                               |
         +-- 125 fF reference -+                               |
                               v                               v
           rows 30, 31: reference pixels      rows 0 to 29: sensing pixels   (pixel_core x32, row_driver x32)
                               |                               |
                               +------------ col --------------+--> follower --> sample_hold ref --+
                                                                    (lvt, 20 uA)  sample_hold sig --+--> buffer --> out (2 pF)
           code_driver (g, o, inj)      bias <-- ibias (20 uA), vref
           sequencer (clk, reset, start) --> rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig, sel[31:0]

The circuit uses nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1 only. The design and its budgets are
described in the architecture document, and the model in the model document.

Pins
----

=====================  =========  ==========================================================================
pin                    direction  function
=====================  =========  ==========================================================================
el0 to el29            analog     electrode inputs of the sensing pixels (virtual ground of each integrator)
exc                    analog     excitation, common to every electrode and both references
out                    analog     buffer output, 2 pF load
ibias                  analog     bias current input, 20 uA into the bias cell
vref                   analog     reference level for the column after reset, 0.35 V
vaux                   analog     offset-array plate level, 0.6 V
vpre                   analog     precharge level of the buffer and its 2 pF load, 0.6 V
mon_top, mon_bot       analog     scribe-line monitor, 35 unit cells, for the tester's capacitance meter
g0 to g3               input      gain code, static after the trim
o0 to o3               input      offset code, static after the trim
clk                    input      sequencer clock, 200 MHz
reset                  input      sequencer reset, synchronous, active high
start                  input      starts a scan of the 32 rows at the next read boundary
rst, smp_ref, inj,     internal   read phases from the sequencer to the channel
smp_sig, pre, rd_ref,
rd_sig, sel0 to sel31
vdd_column, vdd_read,  supply     1.8 V supplies of the column, the follower and holds, the buffer and the bias
vdd_buffer, vdd_bias
vss                    supply     ground
=====================  =========  ==========================================================================

Operating conditions
--------------------

=============================  ==========================================================
condition                      value
=============================  ==========================================================
supply                         1.71 to 1.89 V
temperature                    0 to 85 C
solution capacitance Csol      10 to 150 fF, through the electrode's 10 pF reference plate
                               and 10 pF double layer, with Rbulk 1 kOhm and Rsol 10 MOhm
excitation                     200 mV, 10 MHz, 1 ns edges, through 50 ohm
bias current                   20 uA
vref, vaux                     0.35 V, 0.6 V
vpre                           0.6 V, through at most 50 ohm
clock                          200 MHz, one read of 200 ns a row
output load                    2 pF
=============================  ==========================================================

Operation
---------

A read takes 200 ns. The selected pixel resets to its trip point (0 to 37.5 ns), the reference hold
samples the column (45 to 57.5 ns), the offset array moves the column by its code (65 ns) and the signal
hold tracks through the falling excitation edge at 80 ns (70 to 112.5 ns). The buffer then reads the
reference hold (125 to 162.5 ns) and the signal hold (172.5 to 210 ns), each after a 5 ns precharge.
The sequencer scans rows 0 to 31 after a start, one read a row, and continues while start is held.

The trim runs once a column at 1.80 V and 27 C. The tester reads the monitor, reads both reference pixels
at the nominal codes (gain 6, offset 5), sets the gain code that brings their slope to the target, reads
them again to verify, and then sets the offset code that brings the start level to 0.30 V. A code outside
0 to 15 or a reading outside its window stops the trim with an error.

Results
-------

The table below is written by scripts/results_table.py (``make results``) from the last
``signoff run signoff/errcap.toml`` of continuous integration, with signoff's verdict for each row. The
corners are tt (1.80 V, 27 C), slow (ss, 1.71 V, 0 C, resistors and capacitors high) and fast (ff,
1.89 V, 85 C, resistors and capacitors low). The netlist column says whether a figure comes from the
extracted pixel core (with the other blocks as schematics with estimated wire loads), from the
schematic, or from the model. The noise figure is an estimate from .noise plus the sampled kT/C of both
holds and of the buffer input's precharge.

.. results: written by scripts/results_table.py

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - slow
     - fast
     - other runs
     - netlist
     - verdict
   * - function_typical
     - at least 2.25, at most 3.75
     - mV/fF
     - 2.996
     -
     -
     -
     - extracted core
     - met
   * - function
     - at least 2.25, at most 3.75
     - mV/fF
     - 2.996
     - 2.549
     - 3.517
     -
     - extracted core
     - met
   * - sensitivity
     - at least 2.91, at most 3.09
     - mV/fF
     - 3.006
     - 3.019
     - 3.004
     -
     - extracted core
     - met
   * - sensitivity_mismatch
     - at least 2.91, at most 3.09
     - mV/fF
     -
     -
     -
     - 3 to 3.021 (5 samples at tt)
     - extracted core
     - met
   * - settling [#codes]_
     - at most 30
     - ns
     - 25.27
     - 22.45
     - 27.2
     -
     - extracted core
     - met
   * - settling_stretch [#codes]_
     - at most 15
     - ns
     - 25.27
     - 22.45
     - 27.2
     -
     - extracted core
     - stretch goal, missed
   * - buffer_settling [#read]_
     - at most 40
     - ns
     - 29.85
     - 35.51
     - 30.37
     -
     - schematic
     - met
   * - buffer_phase_margin
     - at least 55
     - deg
     - 65.85
     - 70.34
     - 60.88
     -
     - schematic
     - met
   * - linearity
     - at most 1
     - % FS
     - 0.4077
     - 0.306
     - 0.128
     -
     - extracted core
     - met
   * - noise
     - at most 0.6
     - mV rms
     -
     -
     -
     - 0.5059 to 0.5554 (tt temp=27, tt temp=85)
     - extracted core
     - met
   * - start_level
     - at least 0.25, at most 0.35
     - V
     - 0.3139
     - 0.2847
     - 0.2926
     -
     - extracted core
     - met
   * - start_level_mismatch
     - at least 0.25, at most 0.35
     - V
     -
     -
     -
     - 0.2861 to 0.315 (20 samples at tt)
     - extracted core
     - met
   * - supply_current
     - at most 350
     - uA
     - 309.3
     -
     -
     -
     - extracted core
     - met
   * - integrator_phase_margin [#levels]_
     - at least 55
     - deg
     - 80.44
     - 75.91
     - 82.12
     -
     - row 0 schematic, idle rows extracted
     - met
   * - integrator_startup
     - at most 1000
     - ns
     - 143.8
     - 150.9
     - 133.6
     -
     - row 0 schematic, idle rows extracted
     - met
   * - model_agreement
     - at most 2
     - %
     - 0.373
     - 1.075
     - 1.216
     -
     - model fitted to block runs of the extracted core, against the extracted core
     - met
   * - logic_bench
     - at most 0
     -
     -
     -
     -
     - 0 (no corner)
     - RTL in Icarus with the model
     - met
   * - logic_reset
     - at most 0
     -
     -
     -
     -
     - 0 (no corner)
     - RTL in Icarus with the model
     - met
   * - flow_routing
     - at most 0
     -
     -
     -
     -
     - 0 (no corner)
     - routed sequencer, sky130hd cells
     - met
   * - flow_setup_slow
     - at least 0
     - ns
     -
     -
     -
     - 0.143 (no corner)
     - routed sequencer, sky130hd cells
     - met
   * - flow_hold_slow
     - at least 0
     - ns
     -
     -
     -
     - 0.4266 (no corner)
     - routed sequencer, sky130hd cells
     - met
   * - flow_setup_fast
     - at least 0
     - ns
     -
     -
     -
     - 1.262 (no corner)
     - routed sequencer, sky130hd cells
     - met
   * - flow_hold_fast
     - at least 0
     - ns
     -
     -
     -
     - 0.2111 (no corner)
     - routed sequencer, sky130hd cells
     - met
   * - model_sensitivity
     - at least 2.91, at most 3.09
     - mV/fF
     - 3.014
     -
     -
     -
     - model fitted to block runs of the extracted core, against the extracted core
     - met

.. [#codes] At the nominal codes (gain 6, offset 5). The lower gain codes that the trim sets at the slow
   corner settle more slowly.
.. [#read] The buffer bench's read starts as its precharge ends, 2.5 ns before the sequencer's read.
.. [#levels] At column levels of in + 0.2 V and in + 0.65 V. The margin is lower between them.

.. end of results

Spreads
-------

The spreads below are gathered from three kinds of run, all on the extracted pixel core: the signoff
run at the three corners, ``make crossings`` at the crossings of the specification's ranges
(doc/crossings.rst; its channel figures come from the bench's own phase sources, which have the
sequencer's edges), and the five and twenty fixed-seed mismatch samples of the signoff run at tt. The
untrimmed sensitivity is read at the nominal codes (gain 6, offset 5), and the untrimmed start level at
offset code 5 with the gain code that the trim sets (6 for the mismatch samples).

==========================================  ===============  ===============  =============================
figure                                      corners          crossings        mismatch at tt
==========================================  ===============  ===============  =============================
untrimmed sensitivity (mV/fF)               2.549 to 3.517   2.527 to 3.498   not run
untrimmed start level (V)                   0.296 to 0.325   0.290 to 0.329   0.304 to 0.319 (20 samples)
trimmed sensitivity (mV/fF)                 3.004 to 3.019   2.957 to 3.010   3.000 to 3.021 (5 samples)
trimmed start level (V)                     0.285 to 0.314   0.287 to 0.316   0.286 to 0.315 (20 samples)
linearity (% of full scale)                 0.13 to 0.41     0.17 to 0.27     not run
gain code, offset code                      2 to 11, 5 to 7  2 to 12, 4 to 7  gain 6 (5 samples), offset
                                                                              5 or 6 (20 samples)
==========================================  ===============  ===============  =============================

The trim takes the untrimmed spread of the sensitivity, -15% to +17% about tt over the corners, to within
-1.43% and +0.70% of 3.0 mV/fF at every corner, crossing and sample, and the start level to within 16 mV
of 0.30 V.

The real-number model (doc/model.rst) trims to the same gain codes as the transistors at the three
corners, and to offset codes one higher at tt and two higher at fast. Its trimmed sensitivity is
3.004 mV/fF at slow and 3.040 mV/fF at fast (model bench of the signoff run), and its agreement with the
transistors at its own codes is the row model_agreement of the results.

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make datasheet-plots``) from the signoff run that
gives the results above and from the crossings record, as each plot names.

.. image:: datasheet_reading.png

The reading against Csol after the trim, from rows 0 to 4 in one scan, each on its own Csol, at each
corner's own supply and temperature with the codes set at 1.80 V and 27 C (trim bench, extracted core).
The lines are nearly straight, and the largest deviation from the best-fit line is given as linearity in
the results.

.. image:: datasheet_settling.png

Settling of the signal hold after the excitation edge, as the difference of the 150 fF and 10 fF reads
against its value when the hold opens, at the nominal codes (channel bench with the sequencer, extracted
core). The grey band is 1%, and the dashed line the 30 ns limit.

.. image:: datasheet_trim_codes.png

Gain and offset codes that the trim sets at the corners and crossings, and over the mismatch samples of
the signoff run (trim, mismatch and offset benches, extracted core). No case needs code 0 or 15.

.. image:: datasheet_noise.png

Output noise density of the tracking path (at the follower output, before the hold's filter) and of a
buffer read, from .noise at tt at 27 and 85 C (noise bench, extracted core). The noise figure folds these
into the two samples of a reading and adds kT/C.

Layout
------

The pixel core is drawn by layout/pixel_core.tcl in Magic, 43.83 by 20.35 um (891.8 um2 of the 2025 um2
of a 45 um pixel). signoff/pixel_core.toml judges it alone: zero DRC errors in Magic and KLayout, an LVS
match and a capacitance-only extraction, which every channel-level bench then simulates.

.. image:: pixel_core_layout.png

The sequencer is placed and routed by the stock OpenROAD flow on sky130hd in a 120 by 120 um die (59
flops, 3726 um2 of cells), with no routing violation and positive setup and hold slack at the slow and
fast Liberty corners with a 5% derate (flow bench).

.. image:: sequencer_layout.png
