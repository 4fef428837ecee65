* eadc_ramps: mirror, reset switches and ramp capacitors of both sides

.subckt eadc_ramps VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS

xmirror VDD VSS IREF GT0 GT1 GT2 GT3 RAMPP RAMPM PBIAS eadc_mirror

xswp VDD VSS RAMPP VSS RST eadc_tgate
xswm VDD VSS RAMPM VSS RST eadc_tgate

* Ramp capacitors, four 0.45 pF units a side
* A ramp node is 2.01 pF at tt with both ramps moving together: 1.80 pF of MIM, 145 fF of drawn
* wiring, switch and mirror drains in the extracted core, and 66 fF of comparator gate below the
* crossing (benches/comp_delay.sp). The units are 0.07 um larger than 2.00 pF needs, which centres
* the needed GTRIM between the passive-against-transistor crossings (2.5 and 11.9 codes with 14.75 um).
* The schematic alone lacks the wiring and runs about 7 % fast, about 2.4 codes low.
* The units are separate instances for the common-centroid grid.
xcp1 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcp2 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcp3 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcp4 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcm1 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcm2 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcm3 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82
xcm4 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.82 l=14.82

.ends eadc_ramps
