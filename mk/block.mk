# The port block through Yosys + OpenROAD on the library (issue 7).
#   make block           synthesis, place and route, merged GDS, then the sign-off:
#                        every cell used, DRC both decks, LVS, DEF read-back, STA
#   make block-build     only the build stages (what make test needs)
#   make block-orfs      the same block through OpenROAD-flow-scripts (FLOW_HOME)
#   make block-report    docs/reports/block.md from the last make block
.PHONY: block block-build block-orfs block-report
block: all
	@flow/block.sh all
block-build: all
	@flow/block.sh build
# make test checks the block's outputs (tests/lists/70-block.sh)
test: block-build

FLOW_HOME ?= /opt/orfs/flow
block-orfs: block-build
	@flow/orfs/run.sh $(FLOW_HOME)

block-report:
	@flow/block_report.sh > docs/reports/block.md
	@echo "docs/reports/block.md written"
