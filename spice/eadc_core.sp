* eadc_core: matched ramps, comparator pair, pulse formers and the release delay on ramp_rst
.subckt eadc_core VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM RST PULSEP PULSEM

xramps VDD VSS IREF GT0 GT1 GT2 GT3 rst_core rampp rampm pbias eadc_ramps

* VINM side carries the same DAC, held at code 0
xcompp VDD VSS rampp VINP cmpp pbias OT0 OT1 OT2 OT3 OT4 OT5 eadc_comp
xcompm VDD VSS rampm VINM cmpm pbias VSS VSS VSS VSS VSS VSS eadc_comp

xpulsep VDD VSS cmpp rst_core PULSEP eadc_pulse
xpulsem VDD VSS cmpm rst_core PULSEM eadc_pulse

* Release delay on ramp_rst
* The logic ends its sign-detector clear on the same FREF edge that releases RST, and a pulse
* former can set at the moment of release. Eleven clkdlybuf4s50_1 hold the release back by
* 4.0 ns at ff_hot and 9.3 ns at ss_cold (benches/release.sp), which keeps it 3.4 ns behind the
* clear at ff_hot. The OR passes the assertion at FS falling straight through, because a late
* reset would let a pulse former set after the FC gate has closed.
xrstdly1 RST VSS VSS VDD VDD rst_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly2 rst_delay1 VSS VSS VDD VDD rst_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly3 rst_delay2 VSS VSS VDD VDD rst_delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly4 rst_delay3 VSS VSS VDD VDD rst_delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly5 rst_delay4 VSS VSS VDD VDD rst_delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly6 rst_delay5 VSS VSS VDD VDD rst_delay6 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly7 rst_delay6 VSS VSS VDD VDD rst_delay7 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly8 rst_delay7 VSS VSS VDD VDD rst_delay8 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly9 rst_delay8 VSS VSS VDD VDD rst_delay9 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly10 rst_delay9 VSS VSS VDD VDD rst_delay10 sky130_fd_sc_hd__clkdlybuf4s50_1
xrstdly11 rst_delay10 VSS VSS VDD VDD rst_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
xrstor RST rst_delayed VSS VSS VDD VDD rst_core sky130_fd_sc_hd__or2_1

* estimated wire loads
cwcmpp cmpp VSS 4f
cwcmpm cmpm VSS 4f
cwpbias pbias VSS 30f
cwvinp VINP VSS 10f
cwvinm VINM VSS 10f
cwrst RST VSS 5f
cwrstdly1 rst_delay1 VSS 1f
cwrstdly2 rst_delay2 VSS 1f
cwrstdly3 rst_delay3 VSS 1f
cwrstdly4 rst_delay4 VSS 1f
cwrstdly5 rst_delay5 VSS 1f
cwrstdly6 rst_delay6 VSS 1f
cwrstdly7 rst_delay7 VSS 1f
cwrstdly8 rst_delay8 VSS 1f
cwrstdly9 rst_delay9 VSS 1f
cwrstdly10 rst_delay10 VSS 1f
cwrstdelayed rst_delayed VSS 2f
cwrstcore rst_core VSS 25f
cwpulsep PULSEP VSS 8f
cwpulsem PULSEM VSS 8f
.ends eadc_core
