# Control logic through the stock OpenROAD flow, by hand (the flow bench runs a copy of its own)

PYTHON ?= python3
FLOW_BUILD := build/flow
FLOW_CORES ?= 2
FLOW_DECK := $(FLOW_BUILD)/sky130hd_feol.lydrc
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/eadc_ctrl/base
FLOW_INPUTS := rtl/eadc_clock_gate.sv rtl/eadc_ctrl.sv flow/config.mk flow/eadc_ctrl.sdc $(wildcard flow/*.tcl)
FLOW_STAGES := results logs objects reports

.PHONY: flow flow-clean routed

# The stock DRC deck leaves out its front-end rules, where npc.2 is, and asks for four threads.
$(FLOW_DECK): $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc mk/flow.mk
	@mkdir -p $(@D)
	sed -e 's/^FEOL *= *false/FEOL = true/' -e 's/^threads([0-9]*)/threads($(FLOW_CORES))/' $< > $@
	@grep -q '^FEOL = true' $@ && grep -q '^threads($(FLOW_CORES))' $@ || { echo "$< has changed" >&2; exit 1; }

flow: $(FLOW_DECK)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_BUILD) \
	  NUM_CORES=$(FLOW_CORES) KLAYOUT_DRC_FILE=$(CURDIR)/$(FLOW_DECK) finish drc

flow-clean:
	rm -rf $(FLOW_BUILD)

# Routed netlist
# The stock flow follows the RTL but not its own configuration or the project's hooks, so a change to
# any of them starts the flow afresh.
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS) mk/flow.mk
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(addprefix $(FLOW_BUILD)/,$(FLOW_STAGES))
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_BUILD) \
	  NUM_CORES=$(FLOW_CORES) finish
	@test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_RESULTS)/6_final.spef || { echo "the flow left no 6_final.v or 6_final.spef" >&2; exit 1; }

routed: build/rtl/eadc_ctrl_routed.sp

build/rtl/eadc_ctrl_routed.sp: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef build/rtl/eadc_ctrl.sp \
  eadc/routed_netlist.py eadc/netlist.py
	$(PYTHON) -m eadc.routed_netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --ports build/rtl/eadc_ctrl.sp -o $@ --cells build/rtl/eadc_ctrl_routed.cells
