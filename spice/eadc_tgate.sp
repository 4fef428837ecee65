* eadc_tgate: ramp reset switch with its own gate driver

.subckt eadc_tgate VDD VSS A B RST

* Gate driver
* The PMOS gate comes from the first inverter and the NMOS gate from the second, so both
* devices see sharp edges from the driver and none from the wire that brings RST in.
xd1n rst_n RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xd1p rst_n RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd2n rst_p rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xd2p rst_p rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Switch
* The ramp is reset from at most 0.66 V, where the NMOS does the work, so Ron at ss_cold is
* set by the NMOS (W/L = 2). L = 0.5 um keeps the off leakage at ff_hot in the pA range,
* and the small gate area keeps the charge kicked into each side near 2 fC.
xsn A rst_p B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsp A rst_n B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

.ends eadc_tgate
