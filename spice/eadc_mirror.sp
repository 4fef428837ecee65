* eadc_mirror: PMOS mirror with lvt cascodes, two trimmed ramp outputs and two comparator biases

* Unit cell, 0.06 uA at IREF = 1 uA
* Four W = 1 um, L = 20 um devices in series make W/L = 1/80, so the mirror runs at gm/ID near 5.
* With Avt = 5.86 mV um and the 17 cells' worth on at GTRIM = 7 this gives about 0.15 % sigma
* between the two ramps. Parallel cells of one branch are written as one wider cell, the same
* gate area in one mismatch draw, which simulates about three times faster. The layout draws units.
.subckt eadc_mirror_cell D G S B units=1
xa n1 G S B sky130_fd_pr__pfet_01v8 w={units} l=20 nf={units} ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
xb n2 G n1 B sky130_fd_pr__pfet_01v8 w={units} l=20 nf={units} ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
xc n3 G n2 B sky130_fd_pr__pfet_01v8 w={units} l=20 nf={units} ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
xd D G n3 B sky130_fd_pr__pfet_01v8 w={units} l=20 nf={units} ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
.ends eadc_mirror_cell

.subckt eadc_mirror VDD VSS IREF GT0 GT1 GT2 GT3 IRP IRM PBIAS

* The cascode gates sit on IREF together with the mirror gates. The lvt cascode has a threshold
* about 0.4 V below the standard device, so the cell stacks keep 0.55 V or more of Vsd at every
* corner and no cascode bias branch is needed. IREF sits 1.28 to 1.44 V below VDD (0.18 V at
* ss_cold), so the source that draws IREF must work down to about 0.15 V.

* Reference branch, 16 2/3 cells
xr r_d IREF VDD VDD eadc_mirror_cell units=16
xr17a r_s1 IREF VDD VDD eadc_mirror_cell
xr17b r_s2 IREF r_s1 VDD eadc_mirror_cell
xr17c r_d IREF r_s2 VDD eadc_mirror_cell
xr18a r_s3 IREF VDD VDD eadc_mirror_cell
xr18b r_s4 IREF r_s3 VDD eadc_mirror_cell
xr18c r_d IREF r_s4 VDD eadc_mirror_cell
* cascode at 10 um/uA, the density of every cascode here
xrc IREF IREF r_d VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* Ramp P base, 13 1/3 cells (0.80 uA)
xpb p_base IREF VDD VDD eadc_mirror_cell units=13
xpb14a p_bs1 IREF VDD VDD eadc_mirror_cell
xpb14b p_bs2 IREF p_bs1 VDD eadc_mirror_cell
xpb14c p_base IREF p_bs2 VDD eadc_mirror_cell
xpbc IRP IREF p_base VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* Ramp P legs, 0.03 0.06 0.12 0.24 uA
xp0a p_s0 IREF VDD VDD eadc_mirror_cell
xp0b p_leg0 IREF p_s0 VDD eadc_mirror_cell
xp1 p_leg1 IREF VDD VDD eadc_mirror_cell
xp2 p_leg2 IREF VDD VDD eadc_mirror_cell units=2
xp3 p_leg3 IREF VDD VDD eadc_mirror_cell units=4
* bit 0 cascode at the minimum width, above the common density
xp0c p_cas0 IREF p_leg0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp1c p_cas1 IREF p_leg1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
xp2c p_cas2 IREF p_leg2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
xp3c p_cas3 IREF p_leg3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* Ramp P steering, off legs go to VSS
* L = 1 um keeps the off switches below 1 pA at ff_hot.
xp0on p_cas0 on0 IRP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp0off p_cas0 off0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp1on p_cas1 on1 IRP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp1off p_cas1 off1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp2on p_cas2 on2 IRP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp2off p_cas2 off2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp3on p_cas3 on3 IRP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp3off p_cas3 off3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* Ramp M base, 13 1/3 cells (0.80 uA)
xmb m_base IREF VDD VDD eadc_mirror_cell units=13
xmb14a m_bs1 IREF VDD VDD eadc_mirror_cell
xmb14b m_bs2 IREF m_bs1 VDD eadc_mirror_cell
xmb14c m_base IREF m_bs2 VDD eadc_mirror_cell
xmbc IRM IREF m_base VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* Ramp M legs
xm0a m_s0 IREF VDD VDD eadc_mirror_cell
xm0b m_leg0 IREF m_s0 VDD eadc_mirror_cell
xm1 m_leg1 IREF VDD VDD eadc_mirror_cell
xm2 m_leg2 IREF VDD VDD eadc_mirror_cell units=2
xm3 m_leg3 IREF VDD VDD eadc_mirror_cell units=4
xm0c m_cas0 IREF m_leg0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm1c m_cas1 IREF m_leg1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
xm2c m_cas2 IREF m_leg2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
xm3c m_cas3 IREF m_leg3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* Ramp M steering
xm0on m_cas0 on0 IRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm0off m_cas0 off0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm1on m_cas1 on1 IRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm1off m_cas1 off1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm2on m_cas2 on2 IRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm2off m_cas2 off2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm3on m_cas3 on3 IRM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xm3off m_cas3 off3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* Comparator bias reference, shared by both comparators
* 0.5 uA from a stack of four W = 8.4 um devices (8 fingers of 1.05 um, 8.4 cells' worth) is turned
* by a 1:1 NMOS pair into the diode of four tail units. Every PMOS current source of either
* comparator is one more tail unit (pfet_01v8 4/2) on PBIAS, 125 nA a unit, so the two comparators'
* currents differ only by the mismatch of their own units.
xb1 b_1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=20 nf=8 ad={4*8.4/8*0.29} as={5*8.4/8*0.29} pd={4*2*(8.4/8+0.29)} ps={5*2*(8.4/8+0.29)}
xb2 b_2 IREF b_1 VDD sky130_fd_pr__pfet_01v8 w=8.4 l=20 nf=8 ad={4*8.4/8*0.29} as={5*8.4/8*0.29} pd={4*2*(8.4/8+0.29)} ps={5*2*(8.4/8+0.29)}
xb3 b_3 IREF b_2 VDD sky130_fd_pr__pfet_01v8 w=8.4 l=20 nf=8 ad={4*8.4/8*0.29} as={5*8.4/8*0.29} pd={4*2*(8.4/8+0.29)} ps={5*2*(8.4/8+0.29)}
xb4 b_d IREF b_3 VDD sky130_fd_pr__pfet_01v8 w=8.4 l=20 nf=8 ad={4*8.4/8*0.29} as={5*8.4/8*0.29} pd={4*2*(8.4/8+0.29)} ps={5*2*(8.4/8+0.29)}
xbc nbias IREF b_d VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
xnbd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xnbc PBIAS nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpu1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpu2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpu3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpu4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* PBIAS decoupling, so that one comparator's tail kicking the line at its crossing does not move the other's
xpdec VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* GTRIM decode
* Two inverters a bit give the true and inverted switch gates, so a GT pin sees one small input.
* The codes are static, so L = 0.5 um is used to cut the leakage at ff_hot.
xi0n off0 GT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xi0p off0 GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xj0n on0 off0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xj0p on0 off0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xi1n off1 GT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xi1p off1 GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xj1n on1 off1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xj1p on1 off1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xi2n off2 GT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xi2p off2 GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xj2n on2 off2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xj2p on2 off2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xi3n off3 GT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xi3p off3 GT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xj3n on3 off3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xj3p on3 off3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

.ends eadc_mirror
