# orfs/delab130.mk: the delab130 library in OpenROAD-flow-scripts (platform sky130hd). A design takes it
# with one line at the end of its config.mk:
#     include <this repository>/orfs/delab130.mk
# after `make` in the repository (lib/: LEF, Liberty; build/lib/delab130.gds: every cell's layout).
#   DELAB130_ADDERS  delab130 (default): Yosys maps full and half adders onto delab130__fa_1 and
#                    delab130__ha_1 (orfs/adders_delab130.v); kit: onto the kit's (the platform's map);
#                    design: ADDER_MAP_FILE as the design set it
DELAB130 := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export ADDITIONAL_LEFS += $(DELAB130)/lib/delab130.lef
# ORFS times sky130hd at its typical corner only (LIB_FILES: tt_025C_1v80)
export ADDITIONAL_LIBS += $(DELAB130)/lib/delab130__tt_025C_1v80.lib
export ADDITIONAL_GDS += $(DELAB130)/build/lib/delab130.gds
# the double-height site: floorplan makes rows of it beside the unithd rows
export ADDITIONAL_SITES += delab130_dh
# pdngen with double rows present puts VPWR on rails that must be VGND (a short no later step reports):
# the double rows are removed before tapcell and recreated after pdngen
export PRE_TAPCELL_TCL = $(DELAB130)/orfs/rows_save.tcl
export POST_PDN_TCL = $(DELAB130)/orfs/rows_restore.tcl
# not for synthesis: the reduced-swing and dynamic cells (their outputs need a restoring gate or a
# clock; the Liberty marks them dont_use too), and the cells that draw metal2 inside, which the
# platform's power grid can tie to a rail through its via stacks
export DONT_USE_CELLS += delab130__xnor2m1_1 delab130__xor3pg_1 delab130__xor3tg_1 delab130__mcc4_1 \
    delab130__xor3s_1 delab130__lod4_1

DELAB130_ADDERS ?= delab130
ifeq ($(DELAB130_ADDERS),delab130)
export ADDER_MAP_FILE = $(DELAB130)/orfs/adders_delab130.v
else ifeq ($(DELAB130_ADDERS),kit)
export ADDER_MAP_FILE = $(PLATFORM_DIR)/cells_adders_hd.v
else ifneq ($(DELAB130_ADDERS),design)
$(error DELAB130_ADDERS is '$(DELAB130_ADDERS)': delab130, kit or design)
endif
