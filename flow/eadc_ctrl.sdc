# eadc_ctrl timing constraints

set fref_period 1000.0
set fc_period 5.0
# One FS period, the least time between two edges of one pulse former
set pulse_period 2000.0

# Port clocks
create_clock -name fref -period $fref_period [get_ports FREF]
create_clock -name fc -period $fc_period [get_ports FC]
create_clock -name pulsep -period $pulse_period [get_ports PULSEP]
create_clock -name pulsem -period $pulse_period [get_ports PULSEM]

# Detector flops
# Synthesis names each flop after its register (up$_DFF_PP0_), and the tie cells
# that the flow puts beside them take the same prefix.
set up_flop [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*" {up$*}]
set down_flop [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*" {down$*}]

# up and down rise with PULSEM and PULSEP and clock the sign latches and both.
# Their falls come from the detector's own reset, which divide_by 1 does not
# describe, but no register uses a falling edge of either.
create_generated_clock -name detector_up -source [get_ports PULSEM] -divide_by 1 \
  [get_pins -of_objects $up_flop -filter "direction == output"]
create_generated_clock -name detector_down -source [get_ports PULSEP] -divide_by 1 \
  [get_pins -of_objects $down_flop -filter "direction == output"]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# FREF and FC reach the macro through kit inverters, and the pulse formers end in one.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
set outputs [get_ports {SIGN[*] MAG[*] DV RAMP_RST}]
set_output_delay -clock fref -max [expr {0.2 * $fref_period}] $outputs
set_output_delay -clock fref -min 0.0 $outputs

# Reset
# RST_N is released in step with FREF, but it only sets both stages of hold_sync,
# which releases the logic on FREF, so its paths are not timed.
set_input_delay -clock fref [expr {0.2 * $fref_period}] [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# Sign detector
# The order of the PULSEP and PULSEM edges is what the detector measures, so its
# latches race the other side's edge by design. They settle in the 100 ns or more
# between the last edge and the read edge.
set_clock_groups -asynchronous \
  -group [get_clocks {pulsep detector_down}] -group [get_clocks {pulsem detector_up}]

# The detector clears itself through its flops' reset pins. We cut that loop at
# their reset-to-Q arcs, so that the AND that clocks both stays timed.
set_disable_timing -from RESET_B -to Q [concat $up_flop $down_flop]

# Window synchroniser
# Its two flops are eadc_sync, a transistor cell beside this logic, clocked from FC_RUN
# and read back on WINDOW_SYNC by the window gate. A clock at FC_RUN carries the latency
# of the FC gate and the port's buffer to both ports. The cell takes WINDOW_OPEN with a
# setup of at most 0.3 ns and gives WINDOW_SYNC 0.3 to 1.2 ns after its clock, over the
# slow and fast corners with the strap as load.
create_generated_clock -name fc_run -source [get_ports FC] -divide_by 1 [get_ports FC_RUN]
set_output_delay -clock fc_run -max 0.3 [get_ports WINDOW_OPEN]
set_output_delay -clock fc_run -min -0.3 [get_ports WINDOW_OPEN]
set_output_delay -clock fc_run -max 0.3 [get_ports CLEAR]
set_output_delay -clock fc_run -min -0.3 [get_ports CLEAR]
set_input_delay -clock fc_run -max 1.2 [get_ports WINDOW_SYNC]
set_input_delay -clock fc_run -min 0.3 [get_ports WINDOW_SYNC]

# Crossings
# FC and the pulse formers are asynchronous to FREF and to each other. FS opens the
# FC gate while the window synchroniser is held clear, and closes it with the
# counter frozen or saturated. The word is read half an FREF period after that, and
# the clear ends before eadc_core releases the ramps. Each crossing is held within
# one FC period of data delay and has no hold check.
set crossing_clocks {{fref fc} {fc fref} {fref pulsep} {fref pulsem} {fref detector_up}
  {fref detector_down} {pulsep fref} {pulsem fref} {detector_up fref} {detector_down fref}
  {pulsep fc} {pulsem fc} {fref fc_run} {pulsep fc_run} {pulsem fc_run}}
foreach pair $crossing_clocks {
  lassign $pair from to
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $fc_period
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
