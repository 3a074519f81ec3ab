ifndef PDK_ROOT
$(error PDK_ROOT must name the open_pdks install that holds sky130A)
endif
PYTHON ?= python3
CORNER ?= tt
BENCH ?= channel
CONFIG := signoff/errcap.toml

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := integrator gain_trim offset_trim row_driver code_driver follower sample_hold buffer bias refcaps
CELLS := pixel_core row_driver code_driver follower sample_hold buffer bias refcaps
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES) pixel_core))

SETUP := build/.python
LAYOUT := build/layout/pixel_core.gds
EXTRACTED := build/extracted/pixel_core_merged.spice

.PHONY: all netlists layout extracted sim trim test logic review crossings offset-sweep mismatch flow flow_plot model-tables model-params model-scan results datasheet-plots clean
all: netlists

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

netlists: $(NETLISTS) build/seq_cosim

# the sequencer for ngspice's d_cosim, which loads it through the Icarus shim
build/seq_cosim: rtl/seq.sv rtl/seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# xschem needs a writable HOME with .xschem, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.raw.spice $<
	grep -v -i '^\.end$$' build/xschem/$*.raw.spice > $@
	@rm -f build/xschem/$*.raw.spice

# pixel_core is drawn as one layout, so its netlist carries its three leaves, flat
build/xschem/pixel_core.spice: spice/pixel_core.sp build/xschem/integrator.spice \
                               build/xschem/gain_trim.spice build/xschem/offset_trim.spice
	$(PYTHON) scripts/flatten_cell.py $^ > $@.tmp
	mv $@.tmp $@

# the drawn pixel core, from its Magic script; every bench simulates it extracted
layout: $(LAYOUT)

$(LAYOUT): layout/pixel_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/pixel_core.tcl > build/layout/magic.log 2>&1
	@grep 'drc errors' build/layout/magic.log
	@test -f $@

# the drawn core as the channel's benches simulate it: Magic's extraction from signoff, each
# transistor's fingers merged into one instance of as many fingers
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) build/xschem/pixel_core.spice errcap/fingers.py
	signoff extract signoff/pixel_core.toml pixel_core
	$(PYTHON) -m errcap.fingers build/extracted/pixel_core.spice $@

sim: $(SETUP) netlists $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: $(SETUP) netlists $(EXTRACTED)
	signoff sim $(CONFIG) trim --corner $(CORNER)

test: $(SETUP) netlists
	$(PYTHON) -m pytest -q tests

# the sequencer's testbench around the channel model and its reset test, in Icarus
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m errcap.logic

# design-review runs at the three corners, written to doc/review_results.rst
review: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/review.py review

# the start level over every offset code at the three corners, written to doc/offset_sweep.rst
offset-sweep: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/review.py offset

# the mismatch bench over twelve samples of another draw, written to doc/mismatch.rst
mismatch: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/mismatch.py 12 2

# each block's shortest bench and the trim at the crossings of the ranges, written to doc/crossings.rst
crossings: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/review.py crossings

# the sequencer through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
flow:
	$(PYTHON) -m errcap.flow

# plot of the routed sequencer from the last `make flow`
flow_plot:
	HOME=$(CURDIR)/build/flow/home klayout -zz -r scripts/layout_png.py -rd layers=routing -rd width=700 \
	  -rd gds=build/flow/results/sky130hd/errcap_seq/base/6_final.gds -rd png=doc/sequencer_layout.png

# the real-number model's 16 by 16 code tables at the three corners, written to doc/model_tables.rst; the
# model bench is run into build/model/CORNER unless a run is already there
model-tables: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/model_runs.py tables

# the typical corner's fitted parameters for the logic bench, written to model/params_tt.txt
model-params: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/model_runs.py params

# a 32-row column scan of the model at each corner's trimmed codes, written to doc/model_scan.rst
model-scan: $(SETUP) netlists $(EXTRACTED)
	$(PYTHON) scripts/model_runs.py scan
# README and datasheet results tables from the last signoff run
results:
	$(PYTHON) scripts/results_table.py

# datasheet curves from the last signoff run, make crossings and make mismatch
datasheet-plots: $(SETUP)
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
