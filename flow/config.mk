# eadc_ctrl on sky130hd through the stock OpenROAD flow

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = eadc_ctrl
export DESIGN_NICKNAME = eadc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/eadc_clock_gate.sv $(PROJECT_ROOT)/rtl/eadc_ctrl.sv
export EADC_CTRL_SDC = $(PROJECT_ROOT)/flow/eadc_ctrl.sdc
export SDC_FILE = $(EADC_CTRL_SDC)
export SYNTH_HDL_FRONTEND = slang

# No latch but the two clock gates, which the RTL instantiates
export DONT_USE_CELLS += sky130_fd_sc_hd__dlx* sky130_fd_sc_hd__dlr* sky130_fd_sc_hd__sdl*

# Corners nearest the converter's own ss_cold and ff_hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1

# Clock trees
# The tree builder is kept to FREF. FC reaches only the two clock gates, which drive
# their four and five sinks directly, and a tree on PULSEP or PULSEM would put
# buffers in front of the sign detector.
export CTS_ARGS = -clk_nets FREF -buf_list sky130_fd_sc_hd__clkbuf_4 -sink_clustering_enable -repair_clock_nets

# Timing repair after the tree, in flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# FC_RUN left unbuffered, in flow/fc_run_port.tcl
export PRE_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/fc_run_port.tcl

# Tie cell padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
