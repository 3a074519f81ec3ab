FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = errcap_seq
export DESIGN_NICKNAME = errcap_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# the adder map's half adders reach ABC as inputs without delay, so ABC built the slot compares from
# the incrementer's carries; those compares feed the half-period paths into the falling-edge flops
export ADDER_MAP_FILE :=

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# the repair after the tree runs in post_cts.tcl instead of the stock one, with the tree marked as
# built, the SDC sourced again and the clock propagated; SDC_FILE is cleared by then, so the SDC
# comes under a name of its own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(FLOW_DIR)/constraints.sdc

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.40

export NUM_CORES = 1
