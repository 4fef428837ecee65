* eadc_core: matched ramps, comparator pair and pulse formers
.subckt eadc_core VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM RST PULSEP PULSEM

xramps VDD VSS IREF GT0 GT1 GT2 GT3 RST rampp rampm pbias eadc_ramps

* VINM side carries the same DAC, held at code 0
xcompp VDD VSS rampp VINP cmpp pbias OT0 OT1 OT2 OT3 OT4 OT5 eadc_comp
xcompm VDD VSS rampm VINM cmpm pbias VSS VSS VSS VSS VSS VSS eadc_comp

xpulsep VDD VSS cmpp RST PULSEP eadc_pulse
xpulsem VDD VSS cmpm RST PULSEM eadc_pulse

* estimated wire loads
cwcmpp cmpp VSS 4f
cwcmpm cmpm VSS 4f
cwpbias pbias VSS 30f
cwvinp VINP VSS 10f
cwvinm VINM VSS 10f
cwrst RST VSS 25f
cwpulsep PULSEP VSS 8f
cwpulsem PULSEM VSS 8f
.ends eadc_core
