* eadc_ramps: mirror, reset switches and ramp capacitors of both sides

.subckt eadc_ramps VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS

xmirror VDD VSS IREF GT0 GT1 GT2 GT3 RAMPP RAMPM PBIAS eadc_mirror

xswp VDD VSS RAMPP VSS RST eadc_tgate
xswm VDD VSS RAMPM VSS RST eadc_tgate

* Ramp capacitors, four 0.45 pF units a side
* A ramp node holds the MIM units, 145 fF of drawn wiring, switch and mirror drains in the extracted
* core, and 57 fF of comparator gate below the crossing at tt (benches/comp_delay.sp). Units of
* 14.94 um centre the needed GTRIM between the gain trim's target at ff (2.71 codes at 27 C and 1.8 V)
* and the passives-high crossing at ff_hot (11.53 codes).
* The schematic alone lacks the wiring and runs about 7 % fast, about 2.4 codes low.
* The units are separate instances for the common-centroid grid.
xcp1 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcp2 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcp3 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcp4 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcm1 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcm2 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcm3 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94
xcm4 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.94 l=14.94

.ends eadc_ramps
