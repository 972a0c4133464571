# the single controller's settings, with the dual controller's design and constraints
include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NAME = lakelight_dual_controller
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lakelight_dual_controller.sv $(DESIGN_DIR)/../rtl/lakelight_channel.sv
export SDC_FILE = $(DESIGN_DIR)/lakelight_dual_controller.sdc
export LAKELIGHT_SDC = $(DESIGN_DIR)/lakelight_dual_controller.sdc
