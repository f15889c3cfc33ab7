# csa16 in OpenROAD-flow-scripts on sky130hd, with the library by its one line (the last of this file)
export DESIGN_NAME = csa16
export PLATFORM    = sky130hd
CSA16_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CSA16_DIR)/csa16.v
export SDC_FILE      = $(CSA16_DIR)/constraint.sdc
export CORE_UTILIZATION = 40
include $(CSA16_DIR)/../../delab130.mk
