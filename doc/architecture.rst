errcap architecture
===================

errcap is one column channel of a capacitive-sensing pixel array on SKY130. A pixel integrates the charge
that an excitation step pushes through the solution capacitance Csol of its electrode. The selected pixel
drives the column line, a column source follower copies the line onto two sample-and-holds, and one buffer
reads the reference and signal holds in turn. The reading is the signal sample minus the reference sample.
A production trim sets the gain and the start level of the channel from two reference pixels in the same
column, scaled to absolute by a scribe-line monitor.

::

   exc --+-- electrode model (bench, one per sensing pixel) --+
         +-- 25 fF reference --+                               |
         +-- 125 fF reference -+                               |
                               v                               v
           rows 30, 31: reference pixels      rows 0 to 29: sensing pixels   (pixel_core x32, row_driver x32)
                               |                               |
                               +------------ col --------------+--> follower --> sample_hold ref --+
                                                                    (lvt, 20 uA)  sample_hold sig --+--> buffer --> out (2 pF)
           code_driver (g, o, inj)      bias <-- ibias (20 uA), vref (bench)

The devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1. Wire loads inside the leaf cells and
along the column are estimated capacitors.

Blocks
------

Every block below is an xschem leaf cell. pixel_core, column and channel are hand-written SPICE above them.
The signoff configuration lists pixel_core, row_driver, code_driver, follower, sample_hold, buffer, bias and
refcaps. pixel_core is drawn as one layout, so its netlist is built flat from its three leaves, with the
inner nets of instance x named x_net as an extraction would name them.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - cell
     - contents
     - ports
   * - integrator
     - class-AB inverter: nfet_01v8_lvt input driven from ``in``, pfet_01v8 input whose gate ``gp`` is coupled to ``in`` by a 24 U MIM and set to vbpix during reset; nfet_01v8_lvt and pfet_01v8 cascodes (L 0.5) with drains on col; reset transmission gate from in to rs, which pixel_core ties to col, so that a bench can break the reset loop; row-select switches tie the cascode gates to vcn and vcp when selected and to vss and vdd when idle
     - in, col, rst_row, rst_row_b, sel, sel_b, vcn, vcp, vbpix, vdd, vss, rs
   * - gain_trim
     - Cf0 (two MIMs of 3.13 um, 46.4 fF at tt with the drawn wiring from in and fb to col) from in to the pixel node fb; four binary bits from in to fb or vss, built from a gain unit Ug of 1.24 um (bit 0 two cells of 1.31 um in series, then 1, 2 and 4 Ug); the connect gate from fb to col (con); the reset gate from fb to vfb (rst_row)
     - in, fb, col, con, con_b, g[3:0], g_b[3:0], rst_row, rst_row_b, vfb, vdd, vss
   * - offset_trim
     - four binary bits on in, built from an offset unit of 1.19 um (bit 0 two cells of 1.26 um in series, then 1, 2 and 4 units), each plate with an nfet switch to vaux (up) and one to vss (dn)
     - in, up[3:0], dn[3:0], rst_row, vaux, vss
   * - row_driver
     - 24 transistors: sel and its complement, rst_row = rst and sel, con = sel and not rst, with con waiting for a delayed copy of rst_row to fall. At the start of reset, con falls and rst_row rises through two gates each, and they overlap by 0.35 to 0.49 ns (review drivers); the overlap ties fb to vfb and col for that time within the 40 ns reset, and the second read of the channel and trim benches runs through it
     - rst, sel_in, sel, sel_b, rst_row, rst_row_b, con, con_b, vdd, vss
   * - code_driver
     - buffered gain code and non-overlapping offset plate phases up = inj and o, dn = not up
     - g_in[3:0], o_in[3:0], inj, g[3:0], g_b[3:0], up[3:0], dn[3:0], vdd, vss
   * - follower
     - nfet_01v8_lvt W 40 L 1 from col to fol in an isolated p-well with its body on fol, and its 20 uA nfet_01v8 sink mirrored from the bias diode through an RC filter (vbf); a 400 fF MIM on fol band-limits the noise that reaches the holds
     - col, fol, vbn, vdd, vss
   * - sample_hold
     - sampling transmission gate, 100 fF hold MIM to vss, read transmission gate to the buffer input, its own phase inverters
     - fol, bufin, smp, rd, vdd, vss
   * - buffer
     - unity-gain two-stage Miller amplifier: pfet input pair with its n-well on the pair's sources folded into a cascoded nfet mirror on triode degeneration, class-AB second stage (nfet_01v8_lvt, and a pfet whose gate is coupled to the first-stage output by a MIM and reset to vbp during precharge), MIM Miller capacitor with an lvt triode MOS in series; precharge of the input, the output and the first-stage output to vpre before each read
     - bufin, out, pre, vpre, vbp, vdd, vss
   * - bias
     - nfet diode for the bench current (vbn), pfet diode (vbp), cascode gate voltages vcn (an lvt diode of the ncascode's type) and vcp (a long pfet diode), each at 10 uA so that they recover within a reset after a row change and each with about 0.5 pF of MOS capacitance against noise, the pixel pfet bias vbpix (a replica of the pixel input pfet at 1/24 of its width), and vfb, a diode-connected replica of the follower at one eighth of its current with its source on vref
     - ibias, vref, vbp, vcn, vcp, vbpix, vfb, vdd, vss
   * - refcaps
     - 25 fF (7 U) and 125 fF (35 U) from exc to the inputs of rows 30 and 31, and the 35 U scribe-line monitor, each unit an instance of its own as it is drawn, so that each takes its own mismatch
     - exc, in30, in31, mon_top, mon_bot

An idle pixel draws no current: its cascode gates sit at the rails, its feedback node is cut from the column
by the connect gate, and it shows the column only its cascode drains and one gate. The reference plate is
common to the array, so the benches drive every idle pixel's electrode (Csol of 80 fF) and both references
from the same excitation.

Unit cell and feedback capacitor
--------------------------------

The unit cell U is a cap_mim_m3_1 of 1.17 by 1.17 um (3.48 fF at the typical corner). The offset units,
both references and the monitor are built from it, so the monitor scales the references exactly. The kit's
MIM model adds 0.15 um plus or minus 0.095 um to the width and to the length, on top of an area tolerance
of 11.5%, so U moves by +28% and -23% between the capacitor corners (4.46 fF at slow, 2.67 fF at fast). A
feedback capacitor of 14 U would move the untrimmed sensitivity by the same amount, which is as wide as
the window of 2.25 to 3.75 mV/fF that the untrimmed function must meet. Cf0 is therefore two large MIMs
(3.13 um, 21.5 fF each at tt), which move by about +18% and -16%.

The gain code must then cover the spread of the feedback capacitor that the target needs, relative to
Cf0, over every process and capacitor corner and their crossings. The trim bench needs about 58 to 61.5 fF,
a ratio of about 1.45 to Cf0 between the capacitor-high and capacitor-low corners. Both trim arrays are
binary: each bit is one, two or four cells of its own unit, and bit 0 is two slightly larger cells in
series, sized with the wiring of their series node so that bit 0 is half of bit 1. The gain unit Ug
(1.24 um) gives an LSB of 2.09 fF at tt, 4.5% of Cf0, so that code 15 over code 0 stays above 1.6 at the
capacitor-low corner, where the units shrink more than Cf0, and the corners need codes 2 to 11. Every step
is then 4.2 to 4.8% of Cf at code 0 and falls to 2.6 to 2.9% at code 15. No 4-bit array can keep every step
within 3% and span 1.6, because fifteen steps of 3% span only 1.03^15 = 1.558, so the quantisation of the
gain trim can leave up to 2.4% at the lowest codes. The offset unit (1.19 um) gives an offset LSB of
1.95 fF at tt, a start-level step of about 17 mV at the nominal gain code.

Operation
---------

One read takes 200 ns on a 5 ns grid under a continuous 10 MHz excitation (200 mV, 1 ns edges, through
50 ohm) that rises at 30 and 130 ns and falls at 80 and 180 ns. Both rising edges land where they do no
harm: the first in reset, the second after the signal sample, when it only returns the column to its start.
The sequencer (rtl/seq.sv) makes the phases from a 200 MHz clock. A phase is held over whole clock periods,
and a flop on the falling clock edge cuts its first or last half period, so phases that meet are 2.5 ns
apart and both precharges last a full 5 ns. The benches' own phase sources (benches/phases.sp) have the
same edges.

=================  ============  ===================================================================================
time (ns)          phase         what happens
=================  ============  ===================================================================================
0 to 37.5          rst           selected integrator shorted in to col, settles at its trip point Vtrip; fb tied to
                                 vfb, so Cf0 and the selected gain units charge to Vtrip minus vfb; pfet gate set
                                 to vbpix; the excitation rises at 30 ns
37.5               (rst falls)   rst_row opens, then con joins fb to col; col moves to vfb
45 to 57.5         smp_ref       reference hold takes the follower output
65                 inj           offset plates of the code switch from vss to vaux and col falls by code times
                                 about 17 mV; inj stays high until 2.5 ns into the next reset
70 to 112.5        smp_sig       signal hold tracks; the excitation falls at 80 ns and col rises by 200 mV times
                                 Csol over Cf
117.5 to 122.5     pre           buffer input, output and first stage precharged to vpre (0.6 V)
125 to 162.5       rd_ref        buffer reads the reference hold
165 to 170         pre           buffer precharged to vpre
172.5 to 210       rd_sig        buffer reads the signal hold (this overlaps the next reset)
=================  ============  ===================================================================================

Levels
------

Resetting fb to vfb puts the column after reset at vfb, whatever the inverter's trip point is. vfb is vref
plus the Vgs of a follower replica at the follower's current density, so the reference hold sits at vref
(0.35 V from the bench) plus about 60 mV of charge injection at the end of reset, and tracks the follower over supply and
temperature. The offset array then moves the column down, by one step a code, to a start level of 0.30 V,
so the reference hold always lies above the start level and inside the follower's and the buffer's range.

==================  ============  ==================  ==========================
node                reset         start               full scale (150 fF)
==================  ============  ==================  ==========================
in (virtual gnd)    Vtrip         Vtrip               Vtrip
col                 Vtrip         0.30 V + Vgs        0.30 V + Vgs + 0.46 V
fol, holds, out     Vtrip - Vgs   0.30 V              0.75 V
reference hold      .             vref + injection    .
==================  ============  ==================  ==========================

Vtrip is 0.58 to 0.66 V over the corners, and Vgs of the follower about 0.5 V, so col spans about 0.8 to
1.3 V in use. The pfet cascode gate tracks vdd, so the pfet input keeps about 0.2 V of drain-source voltage
at 1.71 V.

Trim
----

The gain and the start level are trimmed per column, in that order, because the offset step scales with
Cf. The nominal codes (gain 6, offset 5) are the codes that the trim sets at tt. The tester reads the
scribe-line monitor (35 U) with its capacitance meter, then reads the two reference pixels and, as the
next row of the same scan, the sensing row 0, at nominal codes. It computes the gain code from the
reference slope and the design's Cf0 and LSB in unit cells, and when the code is not the nominal one it
sets it and reads the same scan again to verify. It reads the neighbouring code as well when the error
exceeds half the predicted step, and keeps the closer of the two. The target carries the electrode's
series compression, Csol over (1 + Csol / 5 pF), which lowers the best-fit slope over 10 to 150 fF by
3.1%, and the ratio of a sensing pixel's slope to the references' slope times that compression, 0.992
(trim bench at the three corners, every read after reads).

The sensing row's read in that scan is a start-level read: the excitation rises in reset as in every read
but skips the measured read's falling edge, so the signal hold keeps the start level with the rising
edge's residue in it, and the output reads it. The hold goes on tracking the solution resistance's drift
until it closes at 112.5 ns, so the held output lies 9 to 17 mV below the level that the hold has just
before the falling edge of a running read, which the rows judge; the tester aims the held output 12.7 mV
below 0.30 V. It takes the offset code from that read and the step (the offset LSB's charge from vaux
over Cf, through the path gain, both from the verified reference slope and the monitor), and when the
code is not the nominal one it reads again at that code, and at its neighbour when the read misses by
more than half a step. A computed code outside 0 to 15, or a reading outside its window, fails the trim
with an error and sets nothing. The trim runs once for each process corner at 1.80 V and 27 C; its codes
are then frozen while the supply and temperature move to the corner's own.

Sensitivity is the best-fit slope of the reading against Csol over 10, 45, 80, 115 and 150 fF, and
linearity is the largest deviation from that line as a share of the reading span.

Budgets
-------

=======================  ===================================================================================
item                     budget
=======================  ===================================================================================
supply current at tt     column 107 (the selected integrator's 84 and the drivers), follower and holds 19,
                         buffer 130, bias 58 including the bench's 20; at most 350 uA (the channel bench
                         prints each share)
integrator settling      crossover of 40 to 90 MHz with the full column, so the 1% settling of the signal
                         hold takes at most 30 ns after the excitation edge (15 ns stretch); an idle pixel
                         loads col by about 25 fF, most of it the pcascode's gate overlap
integrator loop gain     at least 40 dB at 100 kHz over the column range at every corner and crossing
                         (aim), with the cascode gates held by lvt select gates; phase margin of both the
                         integrating and the reset loop at least 55 degrees
connect and select gate  at most 10 kOhm over 0.7 to 1.3 V at the slow corner (lvt nfet and pfet halves)
follower                 incremental gain at least 0.95, Vgs about 0.5 V
buffer                   input range 0.25 to 0.85 V at 1.71 V and 0 C, unity-gain frequency about 33 MHz,
                         phase margin at least 60 degrees by design
hold pedestal            difference between the two holds at most 3 mV over the reading range
read memory              a read of a fresh sample after a read of the far level agrees within 1 mV
noise at the output      the two samples of the tracking path and the two buffer reads, each taken as the
                         difference of two samples of its .noise spectrum (55 and 47.5 ns apart), plus kT/C
                         of both holds and the kT/C of the buffer input's precharge shared with the hold
                         it reads, twice, at most 0.6 mV; for white noise the difference counts each path
                         twice
sensitivity error        gain-trim quantisation up to half a step, 2.4% at code 0 and 1.4% at code 15,
                         references against monitor 0.3%, reference against sensing pixel 0.3%, drift from
                         the trim conditions and linearity 0.4%
simulation               one full-channel read at most 90 s on one thread, trim bench at most 15 min a
                         corner, CI at most 100 min of CPU in all and 30 min on 8 cores, so that a 2-core
                         machine runs it within an hour and the impedance-spectroscopy mode has 20 min
=======================  ===================================================================================

Benches
-------

============  =======================  =========================================================  =============================================
bench         kind                     runs                                                       figures
============  =======================  =========================================================  =============================================
channel       command, one deck        the sequencer in Icarus reads row 0, then row 1 at Csol    raw_sens_mv_per_ff, settle_ns, idd_ua and
              (errcap.channel)         150 fF and row 2 at 10 fF, at nominal codes                each block's share
trim          command (make trim)      monitor, rows 30, 31 and a held read of row 0 in one       sens_mv_per_ff, inl_pct_fs, start_v,
                                       scan at nominal codes, the same at the gain code, a held   start_untrimmed_v (row 0's hold before the
                                       read at the offset code, then rows 0 to 4 on Csol 10 to    edge at the trimmed gain and nominal offset
                                       150 fF in one scan at the corner's supply and temperature  code), codes, simulations
mismatch      command                  gain trim on the sample's own reference pixels with row 0  sens_mv_per_ff (end points), reference_error_pct,
                                       at 10 fF in their scan, then row 0 at 150 fF, per          gain_code, simulations
                                       mismatch sample
offset        command                  held read of row 0 at nominal codes, the computed code     start_v, start_untrimmed_v, offset_code,
                                       and its neighbour if needed, per mismatch sample           simulations
noise         deck and Python post     .noise of the tracking path at fol (filtered into the      out_mv_rms, with its parts
                                       hold) and of one buffer read at out, kT/C of both holds
buffer        deck                     450 mV read from hold to hold into 2 pF, repeat read,      settle_ns, pm_deg
                                       loop gain
integrator    deck                     loop gain of row 0 with electrode and full column (Tian    pm_deg (worse loop), integrate_pm_deg,
                                       probe), integrating at two column levels and Csol 10 and   reset_pm_deg, lf_loop_gain_db (100 kHz),
                                       150 fF, and in reset; supply ramp in reset                 startup_ns
seq           command (make logic)     the sequencer's testbench around the channel model and     failures, reset_unknowns
                                       its reset test, in Icarus
model         command                  block runs of the extracted core, fit, the tester's trim   sens_mv_per_ff, sens_err_pct, codes
                                       on the model, two tester reads at the model's codes
flow          command (make flow)      the sequencer through the stock OpenROAD flow, timed at    route_violations, setup and hold slack at
                                       slow and fast                                              slow and fast
============  =======================  =========================================================  =============================================

Settling is measured on the difference of the Csol 150 fF and 10 fF signal-hold waveforms, which cancels
the slow Rsol drift, the idle pixels and the clock kicks. It is the time from the excitation edge after
which that difference stays within 1% of its step, taken at the moment the hold opens. Idle current is
taken from a transient. The noise of this clocked circuit is an estimate from .noise plus sampled kT/C, and
is reported as one.

port                                             direction  function
===============================================  =========  ====================================================
clk                                              in         200 MHz clock
reset                                            in         synchronous reset, active high
start                                            in         starts a scan at the next read boundary
rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig  out        read phases, with the edges given under Operation
sel[31:0]                                        out        one-hot select of the row being read, zero between scans
===============================================  =========  ====================================================

A scan reads rows 0 to 29 and then the reference rows 30 and 31, one read a row, and sel changes at the
start of each read. A start waits for the next read boundary (slot 39 to slot 0). A start that is high at
the first clock edge after reset is released begins row 0 in the first read. A scan ends after row 31
unless start is high at that boundary, in which case it goes on with row 0. After a scan every output is
low and sel is zero, once inj and rd_sig of the last read have ended in the first slots of the next.

Two Icarus testbenches check it, and the command bench seq (errcap/logic.py, ``make logic``) runs both
and prints their counts. A compile or a run that fails, or a count that is missing or unreadable, fails
the bench. The rows logic_bench and logic_reset hold both counts at zero.

======================  ==========================================================================  ==============
testbench               checks                                                                      count
======================  ==========================================================================  ==============
rtl/tb/seq_tb.sv        with the channel model (model/errcap_channel.sv, its typical parameters     failures
                        from model/params_tt.txt, gain code 8, offset code 7): every phase edge of
                        every read against the phase table; rst against smp_ref, smp_ref against
                        smp_sig, pre against both read phases and rd_ref against rd_sig never high
                        together; sel one-hot and changing only at read starts; a scan with start
                        held that wraps to row 0, a start pulse in the middle of an idle read that
                        waits for the boundary, a start in the middle of a scan that does not
                        extend it, the idle state after each scan; readings of the wrapped scan in
                        the order of Csol (10 to 150 fF spread over the 30 sensing rows out of row
                        order) and the 125 fF reference row above the 25 fF one
rtl/tb/seq_reset_tb.sv  two sequencers from power-up, reset held for three clocks with start low    reset_unknowns
                        and then high, released with start low on one and high on the other; every
                        output bit on both clock edges for 120 cycles after release, and again
                        after a reset in the middle of a read
======================  ==========================================================================  ==============

Icarus takes an unknown if condition as false, so the reset test only counts a missing reset that reaches
an output as an unknown. A missing reset of the running flag or of the row counter does not reach one,
because the first read boundary after reset overwrites both.

In the channel bench the sequencer runs inside ngspice through the d_cosim code model, which loads
build/seq_cosim through the Icarus shim (ivlng). ``make netlists`` compiles it from rtl/seq_cosim.sv, a
wrapper with one input vector (clk, reset, start) and the outputs as two vectors, because the shim
carries at most 32 bits a port. The 200 MHz clock is a digital source (d_source) whose edges
errcap.channel writes, so that its events force no analog time points; reset and start come from bench
sources through adc_bridge. Each output goes through a dac_bridge with 0.2 ns edges and then through 100
ohm (phases) or 1 kOhm (row select) to its channel pin, and errcap.channel_post checks that every phase
and row-select edge lies 101 ps after its clock edge. The bridges draw nothing from the channel supply.
The clock edge at 5 ns takes the reset, so row 0 is read from 10 ns, together with the power-up, row 1
(150 fF) from 210 ns and row 2 (10 fF) from 410 ns, all in one run of 622 ns; the excitation starts 10 ns
later to match. Settling is taken on row 1's signal hold less row 2's moved back by one read period.
XSPICE lowers trtol from 7 to 1 for the whole circuit when a code model is present; the deck sets it to
3, with which every figure stays within the bench's resolution of a run at a tenth of the time step
(doc/notes/channel-one-run.md). Without the clock's breakpoints the shim reports a time reversal when
ngspice rejects a step after Icarus has run ahead; a reversal shorter than half a clock period is
accepted, and any other error fails the run.

Every measured read follows the selection of the row before it in scan order, because the woken pixel's
cascode gates take their charge from the shared bias lines at the start of its reset. The channel bench
reads row 0 in full before the measured row 1, because a scan of the sequencer starts at row 0. In the
tester's runs the read phases start at power-up and the row before the first measured one (row 29 before
row 30, row 31 before row 0) is read once; the sweep leads with a read of row 31, so that each of its
points follows two reads. After 200 ns with the phases stopped instead, a first read at ss with the
capacitors low read 9 mV off and the reference slope 1.8% low, because the bias filters settle slowly at
ss (doc/notes/warm-up-reads.md). The lone reads of row 0 at tt (the offset bench and the mismatch bench's
150 fF read) keep the previous row selected with the phases stopped for 100 ns, one excitation period,
which puts the start level closer there. Further rows of a scan follow the read of the row before them, as
in operation. A bench read therefore comes within 1.6 us of power-up, while in a running array an idle
input holds the trip point of its last reset and Rsol has long since let Csol settle (50 us through the
two 10 pF capacitors). The tester's benches therefore start every sensing input at 0.6 V, a typical trip
point, and the channel bench the inputs of the rows it reads. Started at 0 V, about 0.4 V would stay
across Csol after the first reset, and Rsol would feed 40 nA into the virtual ground through the read,
which adds 40 mV to every reading and lowers the sensing pixel's slope by 0.9% against its references, an
error that a running array does not have.

Pixel core layout
-----------------

The pixel core (integrator, both trim arrays and the row-select cascodes) is drawn by one Magic script,
layout/pixel_core.tcl, from the kit's transistor generator and from MIM units painted directly. ``make layout``
writes build/layout/pixel_core.gds, and signoff/pixel_core.toml judges the drawn core alone. The cell is
43.83 um wide and 20.35 um high (891.8 um2), so it leaves 1.2 um between columns on the 45 um pixel pitch.

.. image:: pixel_core_layout.png

The trim array fills the right half of the cell. It holds 8 by 5 sites at a pitch of 2.81 by 3.08 um, with
the gain block of 3 by 3 cells on the left and the offset block of 3 by 3 cells mirrored on the right,
0.73 um further apart than the site pitch. Each block is in common centroid (bit 3 at the corners, bit 2
beside the centre, bit 1 in the centre, the series pair of bit 0 above and below it). Every site carries a
bottom plate of 1.33 um, and each cell is centred on its plate, so the two blocks mirror each other
exactly. Every unit with its top plate on in reaches in by the same metal4 stub into the band above its
row, so that the wiring from in to each plate node follows its unit count (0.27 to 0.31 fF a unit). The
upper cell of each bit-0 pair has its top plate on the series node, which runs on metal4 down the gap
beside the centre column to the lower cell's bottom plate and on its own metal2 line to its reset switch,
clear of the code lines. A ring of dummy units with both plates on vss surrounds the array. The trim
switches sit in three rows under the array, among the row lines.

The integrator fills the left half. C1 (24 units of 1.17 um in 4 columns and 6 rows) lies over the input
pfet at the top left, and Cf0 (two MIMs of 3.13 um, side by side) lies at the top, above the pfet cascode.
The input pfet MP1 and its cascode MP2 share one row and one well, with taps along its top edge. Below it,
the input nfet MN1 and its cascode MN2 stand to the right, and the row of small switches (the gp reset and
the cascode gate selects) stands to the left. The side of Cf0 is one variable of the script.

col crosses the cell as one metal2 line from the bottom edge to the top edge at x = 20.30 um, between the
integrator and the array. The drains of MP2 and MN2 strap straight onto it. The reset gates of in and fb
and the connect gate (MN3, MP3, MN10, MP10, MN9, MP9) sit below the cascodes among the row lines, turned
so that each col diffusion ends under the line. fb leaves that group on the side away from col, crosses
under col on metal1 to the gain switches and again to Cf0, and runs up to Cf0 on metal2 1.85 um to the
right of col. The large devices and the turned switches carry first metal over only 15 to 30% of each
source and drain, at the end where its strap lands, so that facing col and fb or xp diffusions couple
through local interconnect alone. The local interconnect adds an estimated 30 ohm in series with each
large device and up to 160 ohm in a turned switch, which the capacitance-only extraction leaves out.

=================  ================================================================================  ======
edge               pins in order                                                                     layer
=================  ================================================================================  ======
left, upwards      vdd, sel_b, sel, con_b, con, rst_row_b, rst_row, vss (y = 0.20 to 4.68 um, 0.64     metal3
                   um apart)
top, rightwards    vbpix, vcp, vcn, vfb (x = 0.30 to 1.56 um), col (20.30 um), g3, g_b3, g2, g_b2,    metal2
                   g1, g_b1, g0, g_b0, dn0, up0, dn1, up1, dn2, up2, dn3, up3, vaux (41.90 um)
inside             in, on the top plates of C1                                                       metal4
=================  ================================================================================  ======

Row lines run the full width and column lines the full height, so pixels abut in both directions. The
extraction of the drawn core (Magic, capacitance only, as signoff extracts it) gives the wiring
capacitance below.

=========  ===========  ===============================================================
net        wiring (fF)  largest parts (fF)
=========  ===========  ===============================================================
col        9.94         xp 2.36, gpc 1.69, fb 1.49, vss 1.39
in         29.09        vss 8.08, gp 7.64, fb 2.67, p3 1.10
fb         16.86        vss 4.23, in 2.67, g3 1.87, col 1.49
mid        4.08         in 1.03, vss 0.76, p0 0.62, g_b2 0.49
all nets   250.31
=========  ===========  ===============================================================

Every fF on col in an idle pixel adds about 31 fF to the column. Most of what remains on col is coupling
inside the fingers of the cascodes (to xp and gpc) and of the connect gate (to fb). The bench
benches/pixel.sp reads by AC, on the extracted core, the feedback capacitance from in to col at every
gain code and the capacitance from vaux into in at every offset code, and signoff/pixel_core.toml holds
the gain range, each bit's error against its binary weight, the largest gain step and the offset
array's largest step error at the three corners (signoff sim of the pixel bench, extracted layout).

=======  ===========  ============  =====  ========  =============  ================  ========  ===========
corner   code 0 (fF)  code 15 (fF)  range  LSB (fF)  bit error (%)  largest step (%)  offset    offset step
                                                                                      LSB (fF)  error (LSB)
=======  ===========  ============  =====  ========  =============  ================  ========  ===========
tt       46.43        77.82         1.676  2.093     0.72           4.50              1.953     0.057
slow     54.21        93.51         1.725  2.620     0.60           4.84              2.454     0.049
fast     39.51        64.29         1.627  1.652     0.87           4.17              1.536     0.073
=======  ===========  ============  =====  ========  =============  ================  ========  ===========

Sequencer flow
--------------

The read sequencer (errcap_seq, rtl/seq.sv) is synthesised, placed and routed by the stock
OpenROAD-flow-scripts flow on the sky130hd platform. flow/config.mk holds the design's settings,
flow/constraints.sdc its constraints and flow/post_cts.tcl the timing repair after clock tree synthesis.
The command bench flow (errcap/flow.py, ``make flow``) runs the flow up to the final GDS with one make job
and one OpenROAD thread, and then times the routed design. A run takes about 2.5 minutes. Its files are
written to build/flow/ by hand and to the bench's own folder under signoff, in results/, reports/, logs/
and objects/ below sky130hd/errcap_seq/base/.

==========================  =========================================================================
item                        setting
==========================  =========================================================================
die, core                   120 by 120 um, core inset by 10 um on every side
placement density           0.40; the cells fill 38% of the core after routing (3726 um2, 59 flops)
synthesis                   Yosys with the slang front end, without the platform's adder map
clock                       clk, 5 ns from the port clk, uncertainty 0.2 ns for setup and 0.05 ns for
                            hold, propagated after clock tree synthesis
derate                      5% early and late (0.95 and 1.05) on cells and nets
inputs                      reset and start, driven through a sky130_fd_sc_hd__buf_4, 0.5 to 1.0 ns
                            after the rising edge of clk
outputs                     every output loaded with 10 fF and sampled 0.25 ns before both edges of
                            clk, so each must settle within half a period of the edge that moves it
repair corners              slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95)
                            in one session, with 0.1 ns of setup and hold margin
==========================  =========================================================================

The platform's adder map is left out because its half adders reach ABC as inputs without delay. ABC then
built the slot compares from the carries of the slot incrementer, and those compares feed the half-period
paths into the falling-edge flops, which missed setup by 1.2 ns at the slow corner. The stock repair
after the clock tree is skipped and run from flow/post_cts.tcl instead, once the tree is marked as built
(::clock_tree_built), the SDC is sourced again and the clock is propagated.

The bench times the routed database (6_final.odb) with the flow's OpenRCX extraction (6_final.spef) and
the committed SDC, in one OpenROAD session for each corner with only that corner's Liberty loaded. The
extraction is the platform's single nominal one, so both corners share the same wiring parasitics. The
Liberty corners are the kit's usual extremes for sky130hd, because the channel's slow and fast corners
(1.71 V at 0 C, 1.89 V at 85 C) have no standard-cell view. Every driver must carry parasitics except the
dummy loads that clock tree synthesis adds, whose outputs are unconnected. The bench prints the
violations left by the detailed router, which its log and its DRC report must agree on, and the worst
setup and hold slack at each corner. A failed flow, a time-out of 10 minutes for the flow or 3 minutes
for a corner, a missing report or a line that cannot be read fails the bench.

======================  ===================  ======  =====================
row                     figure               value   limit
======================  ===================  ======  =====================
flow_routing            route_violations     0       at most 0
flow_setup_slow         setup_slack_slow_ns  0.143   at least 0 ns
flow_hold_slow          hold_slack_slow_ns   0.4266  at least 0 ns
flow_setup_fast         setup_slack_fast_ns  1.2619  at least 0 ns
flow_hold_fast          hold_slack_fast_ns   0.2111  at least 0 ns
======================  ===================  ======  =====================

The cuts are decoded on the rising edge and only copied by the falling-edge flops, so no logic sits in a
half-period path between flops; with the compares in that path the slow corner had 0.07 ns of setup
slack. The worst setup path at slow now runs from a phase's rising-edge flop through its output gate to
the port (held_smp_ref to smp_ref, 0.143 ns), because an output that one edge moves must settle before
the bench samples it ahead of the other, half a period less the 0.7 ns of the clock tree. The slow
Liberty (1.60 V, 100 C) is harsher than the channel's slow corner (1.71 V, 0 C). The tools of the flow write settings under HOME and a Qt
runtime folder, so the bench points HOME and XDG_RUNTIME_DIR at folders inside its own. The routed
layout is shown in doc/sequencer_layout.png, drawn by ``make flow_plot`` (scripts/layout_png.py) from the
GDS of the last ``make flow``.

Real-number model
-----------------

The real-number model of the channel, its fit from block runs and its bench are described in the
document *Real-number model*.
