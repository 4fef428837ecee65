* eadc_ramps: mirror, reset switches and ramp capacitors of both sides

.subckt eadc_ramps VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS

xmirror VDD VSS IREF GT0 GT1 GT2 GT3 RAMPP RAMPM PBIAS eadc_mirror

xswp VDD VSS RAMPP VSS RST eadc_tgate
xswm VDD VSS RAMPM VSS RST eadc_tgate

* Ramp capacitors, four 0.46 pF units a side
* 1.84 pF of MIM plus the comparator gate (0.1 pF), switch, mirror drains and wiring make
* 2.0 pF a node at tt. The units are separate instances for the common-centroid grid.
xcp1 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcp2 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcp3 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcp4 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcm1 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcm2 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcm3 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcm4 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends eadc_ramps
