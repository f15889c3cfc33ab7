# add8 in OpenROAD-flow-scripts on sky130hd (tests/orfs/run writes the line that includes
# orfs/delab130.mk after these)
export DESIGN_NAME = add8
export PLATFORM    = sky130hd
ADD8_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(ADD8_DIR)/add8.v
export SDC_FILE      = $(ADD8_DIR)/constraint.sdc
export CORE_UTILIZATION = 40
