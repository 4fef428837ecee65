* eadc_ramps: mirror, reset switches and ramp capacitors of both sides

.subckt eadc_ramps VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS

xmirror VDD VSS IREF GT0 GT1 GT2 GT3 RAMPP RAMPM PBIAS eadc_mirror

xswp VDD VSS RAMPP VSS RST eadc_tgate
xswm VDD VSS RAMPM VSS RST eadc_tgate

* Ramp capacitors, four 0.446 pF units a side
* A ramp node is 2.00 pF at tt with both ramps moving together: 1.785 pF of MIM, 145 fF of
* drawn wiring, switch and mirror drains in the extracted core (signoff extract signoff/ramps.toml),
* and 66 fF of comparator gate below the crossing (benches/comp_delay.sp). The ramps deck on the
* extracted core agrees, 0.5046 V/us at GTRIM 7 from the mirror's 1.010 uA
* (signoff sim signoff/ramps.toml ramps, benches/mirror_gain.sp).
* The schematic alone lacks the wiring and runs about 7 % fast, which moves the needed GTRIM
* down by about 2.4 codes.
* The units are separate instances for the common-centroid grid.
xcp1 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcp2 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcp3 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcp4 RAMPP VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcm1 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcm2 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcm3 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
xcm4 RAMPM VSS sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75

.ends eadc_ramps
