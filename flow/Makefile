# The sequencer (rtl/thule_seq.sv) through the kit's stock OpenROAD flow (ORFS, sky130hd):
# synthesis, floorplan, placement, clock tree, routing, the final report at the slow and fast
# corners of flow/config.mk, and the flow's KLayout DRC of the final GDS. The flow's `make lvs`
# is left out: as installed it fails (its deck can't read a resistor of the cells' CDL).
#
#   make -f flow/Makefile [WORK=build/flow]     from the project's root
#
# Everything the flow writes (results, logs, reports, objects) lands under WORK, never in
# $(FLOW_HOME) or in flow/. flow/report.py runs this and reads the reports.
FLOW_SRC  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WORK      ?= $(abspath $(FLOW_SRC)/../build/flow)
FLOW_HOME ?= /opt/orfs/flow
ORFS       = cd $(WORK) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
             DESIGN_CONFIG=$(FLOW_SRC)/config.mk WORK_HOME=$(abspath $(WORK))

.PHONY: flow clean-flow
flow:
	@test -f $(FLOW_HOME)/Makefile || { echo "flow: no ORFS Makefile in FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	mkdir -p $(WORK)
	$(ORFS) finish
	$(ORFS) drc

clean-flow:
	rm -rf $(WORK)

# docs/flow_layout.png: the flow's own picture of the routed block (final_routing, drawn by the
# final report), reduced for the documentation. Run after `flow`.
.PHONY: png
png:
	convert $(WORK)/reports/sky130hd/thule_seq/base/final_routing.webp.png -resize 560x560 \
	  -colors 64 -strip PNG8:$(FLOW_SRC)/../docs/flow_layout.png
