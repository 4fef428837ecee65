* eadc_top: the whole macro, core, synthesised control logic and the window synchroniser
.subckt eadc_top VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM FREF FC RST_N DV SIGN1 SIGN0 MAG3 MAG2 MAG1 MAG0

xcore VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM ramp_rst pulsep pulsem eadc_core
xctrl VDD VSS FREF FC RST_N pulsep pulsem ramp_rst DV SIGN1 SIGN0 MAG3 MAG2 MAG1 MAG0 fc_run window_open sync_clear window_sync eadc_ctrl

* The synchroniser's flops sit beside the logic, between its opening flop and its window gate
xsync VDD VSS fc_run window_open sync_clear window_sync eadc_sync

* estimated wire loads, straps from the logic's pins to eadc_sync
cwfcrun fc_run VSS 4f
cwopen window_open VSS 4f
cwclear sync_clear VSS 4f
cwsync window_sync VSS 4f
.ends eadc_top
