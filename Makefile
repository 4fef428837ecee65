# shuttersupply_eadc build

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing test signoff clean

ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
endif

all: rtl sizing layout extracted

include mk/rtl.mk
include mk/layout.mk

sizing: build/sizing/comp.txt build/sizing/ramps.txt

build/sizing/comp.txt: eadc/size_comp.py eadc/gmid.py
	@mkdir -p $(@D)
	$(PYTHON) -m eadc.size_comp > $@.part && mv $@.part $@
	@cat $@

build/sizing/ramps.txt: eadc/size_ramps.py eadc/gmid.py
	@mkdir -p $(@D)
	$(PYTHON) -m eadc.size_ramps > $@.part && mv $@.part $@
	@cat $@

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
