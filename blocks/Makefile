# blocks: synthesis, place and route and sign-off of the library's test blocks.
#   make -C blocks csa8 | inc8prio | allcells    one block: build/blocks/<block>/report.txt
#   make -C blocks all                           every block
#   make -C blocks test                          every block and the damaged cases (blocks/tests/run)
SHELL := /bin/bash
BLOCKS := csa8 inc8prio allcells
.PHONY: all test $(BLOCKS)
all: $(BLOCKS)
$(BLOCKS):
	@flow/run_block $@
test:
	@tests/run
