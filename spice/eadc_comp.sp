* eadc_comp: PMOS-input ramp comparator, single-mirror first stage with offset trim
.subckt eadc_comp VDD VSS RAMP VIN OUT PBIAS OT0 OT1 OT2 OT3 OT4 OT5

* tail, 32 units of 124 nA
* Every ratio here is built from the PBIAS diode's own unit, 4/2, or from the 1/4 trim unit, so the
* kit's width-dependent threshold shift cancels. Units of one branch are written as one device with
* a finger a unit: the same gate area in one mismatch draw, and far fewer nodes to simulate.
xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=32 ad={16*4*0.29} as={17*4*0.29} pd={16*2*(4+0.29)} ps={17*2*(4+0.29)} $ 32 tail units

* input pair
* The pair sits in its own n-well tied to the tail, so there is no body effect and the tail keeps
* its current up to VIN = 0.38 V at ss_cold. 120 um2 a device gives 0.76 mV sigma for the pair.
xpair_ramp pair_ramp RAMP tail tail sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad={4*15*0.29} as={5*15*0.29} pd={4*2*(15+0.29)} ps={5*2*(15+0.29)} $ 120/1, weak inversion, 15 um fingers
xpair_input pair_input VIN tail tail sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad={4*15*0.29} as={5*15*0.29} pd={4*2*(15+0.29)} ps={5*2*(15+0.29)} $ matched to xpair_ramp

* drain cascodes
* Gates on VIN, so the pair's drains follow the input and both pair devices keep Vsd = Vsg(pair) - Vsg(lvt)
* at every input level. The ramp side's drain then holds still below the crossing, which keeps the
* Miller part off the ramp load. The cascodes sit in the tail's VDD well, where the body effect lifts
* their threshold to about 0.5 V at ff_hot. That keeps the pair out of triode with RAMP at 0 V, though
* the ramp-side cascode itself is in triode there at ff_hot.
xcas_ramp load_ramp RAMP pair_ramp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)} $ two 4/1 fingers, 0.10 V left to the pair at ff_hot with RAMP = 0
xcas_input load_input VIN pair_input VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)} $ matched to xcas_ramp

* load mirror
* The ramp side's diode carries the current before the crossing, so it never collapses, and a copy of
* it meets the VIN side's current at load_input, the high-impedance output of the first stage.
xload_ramp load_ramp load_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)} $ two 4/6 fingers, 0.66 V at ff_hot with RAMP = 0, 0.63 mV at the input
xload_copy load_input load_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 nf=2 ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)} $ matched to xload_ramp

* output clamp
* Past the crossing the copy has nothing to sink, and load_input would rise until the ramp side took
* the tail back, which squeezes the tail against VDD at ss_cold. The clamp passes the VIN side's current
* into the diode once load_input is a threshold above load_ramp, and it is off at the trip point.
xclamp load_input load_input load_ramp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ small, its gate is on load_input

* second stage and output
xstage2 stage2 load_input VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ lvt, trips near 0.38 V at ff_hot and 0.54 V at ss_cold, small gate on load_input
xstage2_load1 stage2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ tail unit
xout_n OUT stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xout_p OUT stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* trim reference, one tail unit turned by an NMOS pair into 24 PMOS units, 5.2 nA a unit
xdac_ref dac_ref PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ tail unit
xdac_ref_diode dac_ref dac_ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xdac_ref_copy dac_bias dac_ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ its error scales the step only
xdac_diode dac_bias dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 nf=24 ad={12*1*0.29} as={13*1*0.29} pd={12*2*(1+0.29)} ps={13*2*(1+0.29)} $ 24 trim units, two units a code step of about 0.3 mV

* trim bits, bit k has 2^k units
xdac0 dac_bit0 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xdac1 dac_bit1 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad={1*1*0.29} as={2*1*0.29} pd={1*2*(1+0.29)} ps={2*2*(1+0.29)}
xdac2 dac_bit2 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad={2*1*0.29} as={3*1*0.29} pd={2*2*(1+0.29)} ps={3*2*(1+0.29)}
xdac3 dac_bit3 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad={4*1*0.29} as={5*1*0.29} pd={4*2*(1+0.29)} ps={5*2*(1+0.29)}
xdac4 dac_bit4 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad={8*1*0.29} as={9*1*0.29} pd={8*2*(1+0.29)} ps={9*2*(1+0.29)}
xdac5 dac_bit5 dac_bias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=32 ad={16*1*0.29} as={17*1*0.29} pd={16*2*(1+0.29)} ps={17*2*(1+0.29)}

* trim steering
* The units source into the pair's drains, where the cascodes keep their capacitance off load_input
* and the pair's current never has to refill a node that a sink has pulled down. A set bit 0 to 4
* feeds its units to the ramp side and a clear one to the VIN side. Bit 5 is the other way round,
* so the ramp side carries 2*code+1 units more than the VIN side, the trip level rises with the
* code and the step stays even through the two's-complement wrap.
xsteer0_ramp pair_ramp ot_n0 dac_bit0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer0_input pair_input OT0 dac_bit0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer1_ramp pair_ramp ot_n1 dac_bit1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer1_input pair_input OT1 dac_bit1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer2_ramp pair_ramp ot_n2 dac_bit2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer2_input pair_input OT2 dac_bit2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer3_ramp pair_ramp ot_n3 dac_bit3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer3_input pair_input OT3 dac_bit3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer4_ramp pair_ramp ot_n4 dac_bit4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer4_input pair_input OT4 dac_bit4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer5_ramp pair_ramp OT5 dac_bit5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsteer5_input pair_input ot_n5 dac_bit5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* trim bit inverters
xinv0_n ot_n0 OT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv0_p ot_n0 OT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv1_n ot_n1 OT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv1_p ot_n1 OT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv2_n ot_n2 OT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv2_p ot_n2 OT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv3_n ot_n3 OT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv3_p ot_n3 OT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv4_n ot_n4 OT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv4_p ot_n4 OT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv5_n ot_n5 OT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xinv5_p ot_n5 OT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* estimated wire loads
cw_tail tail VSS 10f
cw_pair_ramp pair_ramp VSS 5f
cw_pair_input pair_input VSS 5f
cw_load_ramp load_ramp VSS 3f
cw_load_input load_input VSS 2f
cw_stage2 stage2 VSS 1f
cw_dac_bias dac_bias VSS 5f
cw_dac_ref dac_ref VSS 2f

.ends eadc_comp
