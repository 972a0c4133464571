export DESIGN_NAME = lakelight_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lakelight_controller.sv $(DESIGN_DIR)/../rtl/lakelight_channel.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/lakelight_controller.sdc

# the post-CTS hook sources the SDC again, and the flow unsets SDC_FILE by then
export LAKELIGHT_SDC = $(DESIGN_DIR)/lakelight_controller.sdc

# slow and fast corners, repaired together
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets follow the tree, so timing is repaired after CTS by the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_buffers.tcl
export PRE_PDN_TCL = $(DESIGN_DIR)/release_buffers.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/keep_buffers.tcl

# A few hundred registers at 5 MHz need no 16x clock buffers, and every transistor on the clock
# branches of the decision flops and the swap flop is simulated in the whole-circuit benches.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

export OR_SEED = 1
