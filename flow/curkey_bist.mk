# curkey_bist through the stock flow on sky130hd; benches/flow.py sets CURKEY_ROOT
export DESIGN_NAME = curkey_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(CURKEY_ROOT)/rtl/curkey_bist.sv
export SDC_FILE = $(CURKEY_ROOT)/flow/curkey_bist.sdc

# The same slow and fast Liberty views and repair margins as curkey_ctrl
CURKEY_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CURKEY_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CURKEY_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Port buffers would add a stage to the pass-through and to the compare of Q and
# QB. The pins are short nets to the macro and to the system logic beside it.
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
