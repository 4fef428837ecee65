# Drawn core: GDS of eadc_ramps and the layout picture in doc/

PYTHON ?= python3
LAYOUT_BUILD := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/eadc_ramps.gds

$(LAYOUT_BUILD)/eadc_ramps.gds: layout/eadc_ramps.py spice/eadc_ramps.sp
	@mkdir -p $(@D)
	$(PYTHON) layout/eadc_ramps.py -o $@

layout-picture: $(LAYOUT_BUILD)/eadc_ramps.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/eadc_ramps_layout.png
