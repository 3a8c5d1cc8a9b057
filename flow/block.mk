# The routed block: OpenROAD-flow-scripts runs flow/block on flow/platform in build/block

BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sfg/sfg_block/base
BLOCK_INPUTS := flow/block.mk $(wildcard flow/platform/* flow/block/* lef/*.lef lib/*.lib)

.PHONY: block
block: $(BLOCK_RESULTS)/6_final.gds

# One run folder, emptied first, so nothing of an earlier run is mixed in
$(BLOCK_RESULTS)/6_final.gds: build/gds/.done $(BLOCK_INPUTS)
	@test -n "$$FLOW_HOME" -a -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	env time -f "%e s wall, %U s user, %S s sys" -o $(BLOCK_WORK)/time.txt \
	  $(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	  NUM_CORES=$$(nproc) finish > $(BLOCK_WORK)/flow.log 2>&1 \
	  || { tail -n 40 $(BLOCK_WORK)/flow.log; echo "the flow failed; see $(BLOCK_WORK)/flow.log"; exit 1; }
	test -s $(BLOCK_RESULTS)/6_final.odb
	@echo "block: $$(cat $(BLOCK_WORK)/time.txt)"
