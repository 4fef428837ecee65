* eadc_core: matched ramps, comparator pair, pulse formers and the release delay on ramp_rst
.subckt eadc_core VDD VSS IREF GT0 GT1 GT2 GT3 OT0 OT1 OT2 OT3 OT4 OT5 VINP VINM RST PULSEP PULSEM

xramps VDD VSS IREF GT0 GT1 GT2 GT3 rst_core rampp rampm pbias eadc_ramps

* VINM side carries the same DAC, held at code 0
xcompp VDD VSS rampp VINP cmpp pbias OT0 OT1 OT2 OT3 OT4 OT5 eadc_comp
xcompm VDD VSS rampm VINM cmpm pbias VSS VSS VSS VSS VSS VSS eadc_comp

xpulsep VDD VSS cmpp rst_core PULSEP eadc_pulse
xpulsem VDD VSS cmpm rst_core PULSEM eadc_pulse

* Release delay on ramp_rst
xrelease VDD VSS RST rst_core eadc_release

* estimated wire loads
cwcmpp cmpp VSS 4f
cwcmpm cmpm VSS 4f
cwpbias pbias VSS 30f
cwvinp VINP VSS 10f
cwvinm VINM VSS 10f
cwrst RST VSS 5f
cwrstcore rst_core VSS 25f
cwpulsep PULSEP VSS 8f
cwpulsem PULSEM VSS 8f
.ends eadc_core
