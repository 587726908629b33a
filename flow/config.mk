# curkey_ctrl through the stock flow on sky130hd; benches/flow.py sets CURKEY_ROOT
export DESIGN_NAME = curkey_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CURKEY_ROOT)/rtl/curkey_ctrl.sv
export SDC_FILE = $(CURKEY_ROOT)/flow/curkey_ctrl.sdc
export CURKEY_SDC = $(SDC_FILE)

# Repair at both Liberty ends, not the platform's typical view alone. Of the two
# slow views at 1.60 V the cold one is the slower for these cells, and it sits at
# the supply and temperature of the ss_cold corner. Of the two fast views at
# 1.95 V the cold one leaves the smaller hold slack.
CURKEY_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CURKEY_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CURKEY_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The delay cells must survive the flow's buffer removal
export POST_SYNTH_TCL = $(CURKEY_ROOT)/flow/dont_touch.tcl

# OPEN gets no tree. Repair once CTS has run, with OPEN propagated.
export PRE_CTS_TCL = $(CURKEY_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CURKEY_ROOT)/flow/post_cts.tcl

# The pins are nets inside the macro, as in the netlist that the SPICE levels use
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
