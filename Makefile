# delab130: build and check the library.
#   make          build every cell from source (GDS, .mag, extracted netlists) with its checks,
#                 then its views (lib/delab130.lef, lib/*.lib, lib/delab130.v), datasheets (docs/cells/)
#                 and the flow views (build/lib/delab130.gds, .cdl: what orfs/delab130.mk merges)
#   make blocks   the test blocks (Yosys, OpenROAD, sign-off): build/blocks/<block>/report.txt
#   make test     every test: cells, gates at their limits, lab graders, skeletons, damaged copies,
#                 views, blocks; summary, the unmet list (tests/unmet.txt) and "N passed, N failed" at the end
#   make release  refuses while tests/unmet.txt holds a row
#   make grade-02_xnor2 (etc.)   run one lab's grader on the reference
SHELL := /bin/bash
# the kit: one line, not a failure deep inside a tool, when it is not where PDK_ROOT says
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error PDK_ROOT='$(PDK_ROOT)' holds no sky130A kit ($$PDK_ROOT/sky130A/libs.tech, libs.ref/sky130_fd_sc_hd): set PDK_ROOT to the folder holding sky130A)
endif
endif
CELLS := $(sort $(notdir $(wildcard cells/delab130__*)))
LABS  := $(sort $(notdir $(wildcard labs/[0-9]*)))
REPORTS := $(foreach c,$(CELLS),build/cells/$(c)/report.txt)

.PHONY: all cells views flowviews liberty blocks datasheets test skeletons release student-kit clean $(addprefix grade-,$(LABS))
all: cells views datasheets flowviews

# views written from the layouts into lib/ (commit them): LEF, Liberty (tt, ss, ff), Verilog
views: cells
	views/check_lef --write
	$(MAKE) liberty
	views/check_verilog --write

# the flow views a flow merges (orfs/delab130.mk): every cell's layout in one GDS, every hand schematic
# in one CDL (build/lib/)
flowviews: build/lib/delab130.gds build/lib/delab130.cdl
build/lib/delab130.gds: $(REPORTS) views/flow_views.py
	@mkdir -p build/lib
	@klayout -b -r views/flow_views.py -rd gds="$(foreach c,$(CELLS),build/cells/$(c)/$(c).gds)" -rd out=$@
build/lib/delab130.cdl: $(wildcard cells/*/*.cdl) views/flow_cdl
	@views/flow_cdl $@

# Liberty: cells whose netlist changed since their measurements are characterized again (ngspice,
# char/), then lib/*.lib are written from char/data
liberty: cells
	char/update

blocks: views
	$(MAKE) -C blocks all

# docs/cells/<cell>.md, .png (layout) and .svg (plot) from the build (commit them)
datasheets: cells views
	docs/make_datasheets

# a cell drawn by a sibling cell's procedure depends on that file too
build/cells/delab130__incbit_1/report.txt: cells/delab130__ha_1/ha.tcl
build/cells/delab130__xor3tg_4/report.txt: cells/delab130__xor3tg_2/xor3tg_buf.tcl cells/delab130__xor3tg_2/outbuf.tcl
build/cells/delab130__xnor2m2_2/report.txt: cells/delab130__xnor2m2_1/xnor2m2.tcl

cells: $(REPORTS)
	@verify/summary $(CELLS)

# a cell's report depends on its sources, the package, the checks (verify/) and the student step
# (grade/) that builds it; a failing check still leaves the report
# (every cell is checked; `cells` then fails on any report that is not all PASS)
build/cells/%/report.txt: cells/%/*.tcl cells/%/*.cdl cells/%/*.meta tcl/delab/*.tcl verify/* grade/*
	@echo "cell $*: build and check"
	@verify/check_cell $* > /dev/null || echo "cell $*: a check FAILS (build/cells/$*/report.txt)"

# student skeletons are derived from the reference scripts
skeletons:
	@for l in $(LABS); do for c in $$(grep -v '^#' labs/$$l/cells.txt); do \
	  tclsh grade/make_skeleton.tcl cells/$$c/$$c.tcl labs/$$l/skeleton/$$c/$$c.tcl || exit 1; done; done

# the student kit, without the reference layouts: build/student-kit/ and build/student-kit.tar.gz
# (grade/make_kit; tests/student_kit grades a lab in the unpacked kit)
student-kit:
	@grade/make_kit build/student-kit

$(addprefix grade-,$(LABS)): grade-%:
	labs/$*/grade

test:
	tests/run

# a release is cut only when every figure is met: tests/unmet.txt (UNMET) must hold no row
UNMET ?= tests/unmet.txt
release:
	@n=$$(grep -v -c -E '^\s*(#|$$)' $(UNMET)); \
	if [ "$$n" != 0 ]; then echo "release: refused, $(UNMET) holds $$n unmet figure(s):"; \
	    grep -v -E '^\s*(#|$$)' $(UNMET) | cut -d'|' -f1,2 | sed 's/^/  /'; exit 1; fi; \
	echo "release: $(UNMET) is empty; run make test on a clean clone, then tag"

clean:
	rm -rf build
