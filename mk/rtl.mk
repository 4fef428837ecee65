# Control logic: synthesis, SPICE of kit cells, d_cosim library and the Icarus testbench

PYTHON ?= python3
NGSPICE ?= ngspice
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/eadc_clock_gate.sv rtl/eadc_ctrl.sv
# The window synchroniser is a transistor cell beside the logic, so synthesis never sees it.
RTL_COSIM_SOURCES := rtl/eadc_ctrl_cosim.sv rtl/eadc_sync.sv $(RTL_SOURCES)
HD_ROOT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB = $(HD_ROOT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Low-power and probe cells carry extra supply pins, and no latch but the clock gate is wanted
HD_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* \
	-dont_use sky130_fd_sc_hd__dlx* -dont_use sky130_fd_sc_hd__dlr* -dont_use sky130_fd_sc_hd__sdl*

# Synthesis. The clock gates are the only latches, kept as kit dlclkp_1 instances.
RTL_YOSYS_SCRIPT = read_liberty -lib $(HD_LIB); \
	read_slang -D SYNTHESIS $(RTL_SOURCES) --top eadc_ctrl; \
	hierarchy -check -top eadc_ctrl; \
	synth -top eadc_ctrl -flatten; \
	dfflibmap $(HD_DONT_USE) -liberty $(HD_LIB); \
	abc $(HD_DONT_USE) -liberty $(HD_LIB); \
	setundef -zero; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	check -assert; \
	select -assert-none t:$$_DLATCH* t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__dlclkp_1 %d; \
	tee -o $(RTL_BUILD)/eadc_ctrl.stat stat -liberty $(HD_LIB); \
	write_verilog -noattr -noexpr $@

RTL_MODEL_SOURCES := rtl/eadc_model_cosim.sv rtl/eadc_model.sv rtl/eadc_sync.sv $(RTL_SOURCES)
NGSPICE_COSIM_INCLUDE ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/src /usr/share/ngspice/scripts/src))

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/eadc_ctrl.v $(RTL_BUILD)/eadc_ctrl.sp $(RTL_BUILD)/eadc_ctrl_cosim.so $(RTL_BUILD)/eadc_model_cosim.so

# Yosys talks to abc through its prompt, which hangs with TERM unset or dumb once the path of
# the temporary folder passes about 35 characters. The folder is therefore a short one of the
# build's own, emptied on every run so that no Liberty cache outlives the kit.
$(RTL_BUILD)/eadc_ctrl.v: $(RTL_SOURCES) mk/rtl.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(RTL_BUILD)/tmp
	@mkdir -p $(RTL_BUILD)/tmp
	TMPDIR=$(RTL_BUILD)/tmp yosys -q -l $(RTL_BUILD)/yosys.log -p '$(RTL_YOSYS_SCRIPT)'

$(RTL_BUILD)/eadc_ctrl.sp: $(RTL_BUILD)/eadc_ctrl.v eadc/netlist.py
	$(PYTHON) eadc/netlist.py $< -o $(RTL_BUILD)/eadc_ctrl.sp --cells $(RTL_BUILD)/eadc_ctrl.cells

# vlnggen wants .v names and a folder without an inputs.h, and it exits 0 on failure.
# Verilator starts every variable at a value with no edge, so --x-initial-edge is passed to let
# the asynchronous sets and resets act at start-up as they do in Icarus.
$(RTL_BUILD)/eadc_ctrl_cosim.so: $(RTL_COSIM_SOURCES) mk/rtl.mk
	@mkdir -p $(RTL_BUILD)/cosim
	rm -rf $(RTL_BUILD)/cosim/* $@
	for source in $(RTL_COSIM_SOURCES); do cp $$source $(RTL_BUILD)/cosim/$$(basename $$source .sv).v; done
	cd $(RTL_BUILD)/cosim && $(NGSPICE) -n vlnggen -- --top-module eadc_ctrl_cosim --x-initial-edge \
	  eadc_ctrl_cosim.v eadc_sync.v eadc_clock_gate.v eadc_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_BUILD)/cosim/eadc_ctrl_cosim.so || { cat $(RTL_BUILD)/cosim/vlnggen.log; echo "vlnggen built no library" >&2; exit 1; }
	cp $(RTL_BUILD)/cosim/eadc_ctrl_cosim.so $@

# The core model with eadc_ctrl, for d_cosim. Its delays need Verilator's --timing, which ngspice's
# own shim cannot run, so the library is built with the project's shim. ZERODLY marks delays known
# only at run time, which the model's edges are.
$(RTL_BUILD)/eadc_model_cosim.so: $(RTL_MODEL_SOURCES) rtl/cosim/eadc_model_shim.cpp mk/rtl.mk
	@test -f "$(NGSPICE_COSIM_INCLUDE)/ngspice/cosim.h" || { echo "ngspice's cosim.h was not found; set NGSPICE_COSIM_INCLUDE" >&2; exit 1; }
	rm -rf $(RTL_BUILD)/model $@
	verilator --cc --build --exe --timing --timescale 1ns/1fs --x-initial-edge -Wno-ZERODLY \
	  --top-module eadc_model_cosim --Mdir $(RTL_BUILD)/model -CFLAGS "-fPIC -O2 -I$(NGSPICE_COSIM_INCLUDE)" \
	  -LDFLAGS -shared -o eadc_model_cosim.so rtl/cosim/eadc_model_shim.cpp $(RTL_MODEL_SOURCES) \
	  > $(RTL_BUILD)/model.log 2>&1 || { cat $(RTL_BUILD)/model.log; exit 1; }
	cp $(RTL_BUILD)/model/eadc_model_cosim.so $@

$(RTL_BUILD)/eadc_ctrl_tb.vvp: tb/eadc_ctrl_tb.sv rtl/eadc_model.sv rtl/eadc_sync.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s eadc_ctrl_tb tb/eadc_ctrl_tb.sv rtl/eadc_model.sv rtl/eadc_sync.sv $(RTL_SOURCES)

rtl-test: $(RTL_BUILD)/eadc_ctrl_tb.vvp
	vvp -n $< > $(RTL_BUILD)/eadc_ctrl_tb.log; status=$$?; cat $(RTL_BUILD)/eadc_ctrl_tb.log; \
	  tail -n 1 $(RTL_BUILD)/eadc_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' && exit $$status; exit 1
