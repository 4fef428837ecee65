# shuttersupply_eadc build

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MODEL_TRIM_SAMPLES ?= 10
MODEL_TRIM_JOBS ?= 4

.PHONY: all sizing test signoff model-trim clean

ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
endif

all: rtl routed sizing layout extracted

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk

sizing: build/sizing/comp.txt build/sizing/ramps.txt

build/sizing/comp.txt: eadc/size_comp.py eadc/gmid.py
	@mkdir -p $(@D)
	$(PYTHON) -m eadc.size_comp > $@.part && mv $@.part $@
	@cat $@

build/sizing/ramps.txt: eadc/size_ramps.py eadc/gmid.py
	@mkdir -p $(@D)
	$(PYTHON) -m eadc.size_ramps > $@.part && mv $@.part $@
	@cat $@

test: rtl routed
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# The production trim over mismatch samples on the core model, recorded in doc/model_trim.md
model-trim: all
	rm -rf build/model_trim
	signoff sim signoff/eadc.toml model_trim --corner tt --samples $(MODEL_TRIM_SAMPLES) -j $(MODEL_TRIM_JOBS) --out build/model_trim
	$(PYTHON) -m eadc.model_trim_report build/model_trim \
	  "signoff sim signoff/eadc.toml model_trim --corner tt --samples $(MODEL_TRIM_SAMPLES)" > doc/model_trim.md.part
	mv doc/model_trim.md.part doc/model_trim.md

clean:
	rm -rf build
