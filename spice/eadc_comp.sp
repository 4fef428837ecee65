* eadc_comp: PMOS-input two-stage ramp comparator with offset-trim DAC
.subckt eadc_comp VDD VSS RAMP VIN OUT IBIAS OT0 OT1 OT2 OT3 OT4 OT5

* bias from IBIAS
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for 0.5 uA, long for mirror accuracy
xmn1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA into the tail diode
xmp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference, weak inversion for a small Vdsat
xmp1 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.80 pd=17.2 ps=21.5 $ tail about 1.8 uA, wide for a Vdsat near 0.1 V at ss_cold

* input pair
* The n-well is tied to CS, so the pair has no body effect and keeps the
* lowest source-gate voltage. The degeneration resistors make part of the
* trim step follow a resistor ratio, which offsets the gm/ID drift over corners.
xmpa DA RAMP SA CS sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=35 ps=44 $ 120 um2 for 0.53 mV sigma Vt, L = 1 for headroom
xmpb DB VIN SB CS sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=35 ps=44 $ matched to xmpa
xra CS SA VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm, gm*R about 0.3
xrb CS SB VSS sky130_fd_pr__res_high_po w=1 l=45 $ matched to xra

* first-stage diode loads
xmna DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion keeps load gm below the pair gm
xmnb DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmna

* load floor currents
* A fixed 0.25 uA into each load keeps the off side's diode from collapsing
* while the ramp is far below VIN, so it has little to recover at the crossing.
xmpfa DA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp0
xmpfb DB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp0

* second stage
xmn2b PD DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the VIN side
xmp2 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 X PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up follows the VIN side
xmn3a X DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down follows the RAMP side

* output buffer
xmn4 XB X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong NMOS sets a low threshold, so X swings less
xmp4 XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn5 OUT XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp5 OUT XB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC reference
xmp6 DN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=2 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ sets the unit and so the trim step
xmnd DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.3 ps=43.9 $ 32 units of w = 1

* trim DAC sources, bit k is 2^k units
* The unit is 1 um wide because a 0.5 um unit carried about a quarter more
* current per width than the wide bits and bent the step.
xmu0 N0 DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1 N1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmu2 N2 DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmu3 N3 DN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9
xmu4 N4 DN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.6 ps=23.2
xmu5 N5 DN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.3 ps=43.9

* trim DAC steering
* Bits 0 to 4 pull from the VIN side when set and bit 5 pulls from the RAMP
* side when set, so the side difference is 2*code+1 units and the trim stays
* monotonic through the two's-complement wrap.
xms0b DB OT0 N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms0a DA OB0 N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1b DB OT1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1a DA OB1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2b DB OT2 N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2a DA OB2 N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3b DB OT3 N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3a DA OB3 N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4b DB OT4 N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4a DA OB4 N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5a DA OT5 N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5b DB OB5 N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim bit inverters
xmi0n OB0 OT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi0p OB0 OT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1n OB1 OT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p OB1 OT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n OB2 OT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p OB2 OT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3n OB3 OT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p OB3 OT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4n OB4 OT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4p OB4 OT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5n OB5 OT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5p OB5 OT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwcs CS VSS 5f
cwda DA VSS 3f
cwdb DB VSS 3f
cwpd PD VSS 1f
cwx X VSS 1f
cwxb XB VSS 1f
cwdn DN VSS 2f

.ends eadc_comp
