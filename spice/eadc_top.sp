* eadc_top: the whole macro, core and synthesised control logic
.subckt eadc_top VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM FREF FC RST_N DV SIGN1 SIGN0 MAG3 MAG2 MAG1 MAG0

xcore VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM ramp_rst pulsep pulsem eadc_core
xctrl VDD VSS FREF FC RST_N pulsep pulsem ramp_rst DV SIGN1 SIGN0 MAG3 MAG2 MAG1 MAG0 eadc_ctrl
.ends eadc_top
