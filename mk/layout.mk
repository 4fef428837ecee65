# Drawn core: GDS of eadc_ramps, its extracted netlist with parallel fingers merged, and the layout picture in doc/

PYTHON ?= python3
LAYOUT_BUILD := build/layout

.PHONY: layout extracted layout-picture

layout: $(LAYOUT_BUILD)/eadc_ramps.gds

extracted: build/extracted/eadc_ramps_merged.spice

$(LAYOUT_BUILD)/eadc_ramps.gds: layout/eadc_ramps.py spice/eadc_ramps.sp
	@mkdir -p $(@D)
	$(PYTHON) layout/eadc_ramps.py -o $@

# The converter's benches simulate the core from Magic's extraction with parallel fingers merged,
# which holds every capacitor and halves their run time. The core's own mismatch row keeps Magic's netlist.
build/extracted/eadc_ramps.spice: $(LAYOUT_BUILD)/eadc_ramps.gds signoff/ramps.toml
	signoff extract signoff/ramps.toml eadc_ramps --to build/extracted

build/extracted/eadc_ramps_merged.spice: build/extracted/eadc_ramps.spice layout/merge_parallel.py
	$(PYTHON) layout/merge_parallel.py $< -o $@

layout-picture: $(LAYOUT_BUILD)/eadc_ramps.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/eadc_ramps_layout.png
