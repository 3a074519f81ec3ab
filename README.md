# errcap

errcap is a capacitive-sensing pixel channel on SKY130 for a lab-on-chip bacteria-imaging array. A column
of 32 pixels (30 sensing pixels and two reference pixels) integrates the charge that a 10 MHz excitation
pushes through the solution capacitance of each electrode. A column source follower copies the selected
pixel onto a reference and a signal sample-and-hold, and a unity-gain buffer reads both into 2 pF. The
reading is the signal sample minus the reference sample. It reads 10 to 150 fF at a trimmed 3.0 mV/fF, and
a production trim sets the gain and the start level from the two on-chip reference capacitors, scaled to
absolute by a scribe-line monitor. A synthesisable sequencer makes the read phases and the row select
from a 200 MHz clock, and a real-number SystemVerilog model of the channel, fitted to block runs at each
corner, runs what is too long for transistors.

```
 exc --+-- electrode model (bench, one per sensing pixel) --+
       +-- 25 fF reference --+                              |
       +-- 125 fF reference -+                              |
                             v                              v
        rows 30, 31: reference pixels     rows 0 to 29: sensing pixels     (pixel_core x32, row_driver x32)
                             |                              |
                             +----------- col --------------+--> follower --> sample_hold ref --+
                                                                 (lvt, 20 uA)  sample_hold sig --+--> buffer --> out (2 pF)
        code_driver (gain and offset codes, inj)        bias <-- ibias (20 uA), vref
        sequencer (rtl/seq.sv; clk, reset, start) --> rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig, sel[31:0]
```

The channel is described as a reference manual in doc/datasheet.rst, the design, its levels, sequence and
budgets in doc/architecture.rst, the model in doc/model.rst, and the review of the plan in
doc/design_review.rst. Short notes on design failures met on the way are in doc/notes/.

## Results

<!-- results: written by scripts/results_table.py -->

Figures from `signoff run signoff/errcap.toml`, as run by `.ci/run`. The pixel cores are the drawn
core, extracted with its wiring capacitance; the other blocks are schematics with estimated wire
loads. The netlist column says which. Each value is the range over the corners and samples that
the row names; the verdict is signoff's. An open row stands in signoff/pending with its reason.
The noise figure is an estimate: .noise of the tracking path and of the buffer read, plus the
sampled kT/C of both holds and of the buffer input's precharge.

| row | figure | limit | measured | unit | where | netlist | signoff verdict |
|---|---|---|---|---|---|---|---|
| function_typical | channel.raw_sens_mv_per_ff | at least 2.25, at most 3.75 | 2.996 | mV/fF | tt | extracted core | met |
| function | channel.raw_sens_mv_per_ff | at least 2.25, at most 3.75 | 2.549 to 3.517 | mV/fF | fast, slow, tt | extracted core | met |
| sensitivity | trim.sens_mv_per_ff | at least 2.91, at most 3.09 | 3.004 to 3.019 | mV/fF | fast, slow, tt | extracted core | met |
| sensitivity_mismatch | mismatch.sens_mv_per_ff | at least 2.91, at most 3.09 | 3 to 3.021 | mV/fF | tt, 5 mismatch samples | extracted core | met |
| settling[^codes] | channel.settle_ns | at most 30 | 22.45 to 27.2 | ns | fast, slow, tt | extracted core | met |
| settling_stretch[^codes] | channel.settle_ns | at most 15 | 22.45 to 27.2 | ns | fast, slow, tt | extracted core | stretch goal, missed |
| buffer_settling[^read] | buffer.settle_ns | at most 40 | 29.85 to 35.51 | ns | fast, slow, tt | schematic | met |
| buffer_phase_margin | buffer.pm_deg | at least 55 | 60.88 to 70.34 | deg | fast, slow, tt | schematic | met |
| linearity | trim.inl_pct_fs | at most 1 | 0.128 to 0.4077 | % FS | fast, slow, tt | extracted core | met |
| noise | noise.out_mv_rms | at most 0.6 | 0.5059 to 0.5554 | mV rms | tt temp=27, tt temp=85 | extracted core | met |
| start_level | trim.start_v | at least 0.25, at most 0.35 | 0.2847 to 0.3139 | V | fast, slow, tt | extracted core | met |
| start_level_mismatch | offset.start_v | at least 0.25, at most 0.35 | 0.2861 to 0.315 | V | tt, 20 mismatch samples | extracted core | met |
| supply_current | channel.idd_ua | at most 350 | 309.3 | uA | tt | extracted core | met |
| integrator_phase_margin[^levels] | integrator.pm_deg | at least 55 | 75.91 to 82.12 | deg | fast, slow, tt | row 0 schematic, idle rows extracted | met |
| integrator_startup | integrator.startup_ns | at most 1000 | 133.6 to 150.9 | ns | fast, slow, tt | row 0 schematic, idle rows extracted | met |
| model_agreement | model.sens_err_pct | at most 2 | 0.373 to 1.216 | % | fast, slow, tt | model fitted to block runs of the extracted core, against the extracted core | met |
| logic_bench | seq.failures | at most 0 | 0 |  | tt | RTL in Icarus with the model | met |
| logic_reset | seq.reset_unknowns | at most 0 | 0 |  | tt | RTL in Icarus with the model | met |
| flow_routing | flow.route_violations | at most 0 | 0 |  | tt | routed sequencer, sky130hd cells | met |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 | 0.143 | ns | tt | routed sequencer, sky130hd cells | met |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 | 0.4266 | ns | tt | routed sequencer, sky130hd cells | met |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 | 1.262 | ns | tt | routed sequencer, sky130hd cells | met |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 | 0.2111 | ns | tt | routed sequencer, sky130hd cells | met |
| model_sensitivity | model.sens_mv_per_ff | at least 2.91, at most 3.09 | 3.014 | mV/fF | tt | model fitted to block runs of the extracted core, against the extracted core | met |

[^codes]: At the nominal codes (gain 6, offset 5). The lower gain codes that the trim sets at the slow
    corner settle more slowly.
[^read]: The buffer bench's read starts as its precharge ends, 2.5 ns before the sequencer's read.
[^levels]: At column levels of in + 0.2 V and in + 0.65 V. The margin is lower between them.

<!-- end of results -->

The drawn pixel core is judged alone by `signoff run signoff/pixel_core.toml`: zero DRC errors in KLayout
and Magic, an LVS match, a capacitance-only extraction, its gain-trim range on the extracted core (code 15
over code 0, at least 1.6) and its area (892 um2 of the 2025 um2 budget). Its layout is in
doc/pixel_core_layout.png.

## Getting started

The project needs ngspice (with XSPICE and its Icarus shim ivlng), Icarus Verilog (iverilog, vvp and
libvvp), xschem, Magic, netgen, KLayout, GNU make, Python 3.11 with numpy, pytest and matplotlib, the SKY130 PDK from
open_pdks (sky130A under `$PDK_ROOT`), OpenROAD-flow-scripts with OpenROAD and Yosys (its flow folder under
`$FLOW_HOME`) for the sequencer, and the sign-off command `signoff`, which judges every row of the
specification. Only a last line of SIGNOFF PASS from `signoff` is a sign-off; SIGNOFF OPEN means that
every failing item is on the pending list (signoff/pending).

On a fresh machine with those tools and `PDK_ROOT` set, these commands do the work; each builds what it
uses:

```
make trim     # netlists, the drawn core and its extraction, then the production trim at the typical corner
make test     # netlists and the Python tests
make layout   # the drawn pixel core alone, from its Magic script
make logic    # the sequencer's testbenches in Icarus
```

The benches simulate the drawn core as `make extracted` leaves it: Magic's extraction from signoff
(`signoff extract`), with the fingers of each transistor merged into one instance of as many fingers,
which reads the same to 0.1 uV and saves a fifth of the CPU time of a channel run.

`make flow` takes the read sequencer through the OpenROAD flow into build/flow/ and times it at the slow
and fast corners (errcap architecture, section Sequencer flow). `make trim CORNER=slow` trims at another
corner, `make sim BENCH=channel CORNER=tt` runs one bench at one corner, and `make review` runs the design-review benches at the three corners and writes
doc/review_results.rst. `make crossings` runs each block's shortest bench and the trim at the crossings of
the specification's ranges (doc/crossings.rst), `make mismatch` runs the mismatch bench over twelve
samples of another draw (doc/mismatch.rst), and `make offset-sweep` reads the start level at every
offset code at the three corners (doc/offset_sweep.rst); all three take longer than CI allows. `make model-tables` and
`make model-scan` write the real-number model's code tables and a column scan at the three corners
(doc/model_tables.rst, doc/model_scan.rst); the model itself is described in the document Real-number
model. Continuous integration
(`.ci/run`) builds the netlists, the layout and its extraction, runs `make test`, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending. Its CPU time is recorded in doc/cpu_time.rst.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | pixel_core, column and channel, hand-written SPICE above the leaves |
| layout/ | the Magic script that draws the pixel core (`make layout`) |
| benches/ | ngspice decks of the locked benches and their shared bench sources |
| rtl/ | the read sequencer, its wrapper for ngspice's d_cosim and its testbenches (tb/) |
| model/ | the real-number SystemVerilog model of the channel and the testbench through which the tester reads it |
| errcap/ | measurement and trim code (settling, noise, trim arithmetic, the tester, the model's block runs and fit), the runners of the channel and logic benches, and the flow bench |
| flow/ | the sequencer's OpenROAD flow settings, its SDC and the repair after clock tree synthesis |
| review/ | design-review benches and their signoff configuration |
| signoff/ | the sign-off configurations (the channel, and the drawn pixel core alone), the locked limits and the pending list |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | architecture, design review, run results, CPU time and design notes |

Netlists, and the sequencer compiled for the channel bench, are built into build/ by `make netlists` and are
never committed.
