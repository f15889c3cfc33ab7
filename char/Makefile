# char/Makefile: Liberty characterization of every cell.
#   make -C char [-jN]   characterize every cell at tt, ss, ff and write
#                        lib/delab130__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib; each cell and corner
#                        runs as parts, one ngspice a batch of copies (char/run_parts): -jN bounds all
#                        of them together; without -j a target runs CHAR_JOBS (default nproc) at once.
#                        CHAR_BATCH=N: N copies a batch (default 40, a dynamic cell 10: char.tcl)
#   make -C char save    copy the measurements into char/data/ (committed) with each netlist's fingerprint
#   make -C char check   the Liberty checks (data current, OpenSTA, re-simulation, damaged copy,
#                        committed = regenerated from char/data)
#   make -C char times   characterization time per cell and corner (from the measurement files)
# Needs the cells built first (top-level `make`): reads build/cells/<cell>/<cell>.rc.spice.
# Everything it builds goes under build/char/, except the Liberty files in lib/ and the measurements
# kept in char/data/<cell>/<corner>.txt.gz (gzip -n; the Liberty is written from these; `make test` re-checks them
# against the netlists built from source: char/check_data.tcl).
SHELL := /bin/bash
TOP := ..
B := $(TOP)/build/char
# the cells the Liberty covers: every cell of cells/ (common.tcl liberty_cells); the clocked mcc4_1
# has arcs from its clock only (README.md)
CELLS := $(sort $(notdir $(wildcard $(TOP)/cells/delab130__*)))
CORNERS := tt ss ff
LIBNAME_tt := delab130__tt_025C_1v80
LIBNAME_ss := delab130__ss_100C_1v60
LIBNAME_ff := delab130__ff_n40C_1v95
LIBS := $(foreach k,$(CORNERS),$(TOP)/lib/$(LIBNAME_$(k)).lib)
JOBS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(c)/$(k)))
NJOBS := $(words $(JOBS))
BENCH := char.tcl common.tcl run_parts merge_parts.tcl

.PHONY: all data save libs check times clean
D := data
all: libs

data: $(foreach j,$(JOBS),$(B)/$(j).txt)
libs: $(LIBS)

# one measurement file per cell and corner; $(3) = the cell's number, for the progress lines. run_parts
# runs its batches as parallel parts and joins them into what one char.tcl process writes; the parts
# are jobs of this make ("+": they share the -jN slots, so -jN bounds the ngspice processes)
define CHAR_RULE
$(B)/$(1)/$(2).txt: $(TOP)/build/cells/$(1)/$(1).rc.spice $(TOP)/cells/$(1)/$(1).meta $(BENCH)
	@echo "char: cell $(3) of $(words $(CELLS)) ($(1)), corner $(2): start"
	+@./run_parts $(1) $(2) $$@.tmp $(3) $(words $(CELLS))
	@mv $$@.tmp $$@
endef
count :=
$(foreach c,$(CELLS),$(eval count += x)$(foreach k,$(CORNERS),$(eval $(call CHAR_RULE,$(c),$(k),$(words $(count))))))

# progress lines appear as each job starts and each part ends; the full per-point log is in
# build/char/<cell>/<corner>.out (the parts' work folders: build/char/<cell>/<corner>.parts/)
$(foreach j,$(JOBS),$(B)/$(j).txt): | dirs
dirs:
	@mkdir -p $(foreach c,$(CELLS),$(B)/$(c))

# the extracted netlist comes from the top-level build
$(TOP)/build/cells/%.rc.spice:
	$(MAKE) -C $(TOP) build/cells/$(firstword $(subst /, ,$*))/report.txt

# the measurements kept in the tree, each cell with the fingerprint of the netlist it was measured on
save: data
	@for c in $(CELLS); do mkdir -p $(D)/$$c; for k in $(CORNERS); do gzip -n -9 -c $(B)/$$c/$$k.txt > $(D)/$$c/$$k.txt.gz; done; \
	  tclsh fingerprint.tcl $(TOP)/build/cells/$$c/$$c.rc.spice > $(D)/$$c/netlist.fp; done
	@echo "char: $(words $(CELLS)) cells saved into char/$(D)/"

# a corner's Liberty reads every corner's measurements: a cell below DONT_USE_CAP at any corner is
# dont_use in every file (write_lib.tcl)
define LIB_RULE
$(TOP)/lib/$(LIBNAME_$(1)).lib: $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(D)/$(c)/$(k).txt.gz)) write_lib.tcl common.tcl libfmt.tcl libtext.tcl $(TOP)/verify/limits.txt
	@mkdir -p $(TOP)/lib
	tclsh write_lib.tcl $(1) $$@ $(D) $(CELLS)
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULE,$(k))))

check:
	@./check_all

times:
	@tclsh times.tcl $(CELLS)

clean:
	rm -rf $(B)
