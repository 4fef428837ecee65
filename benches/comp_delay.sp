comp_delay: eadc_comp delay, supply current, tail current and ramp load at VIN = 0.3 V

.include ../spice/eadc_mirror.sp

* supplies, the comparator on its own source for its current
vdd vdd 0 {vdd}
vcomp vcomp 0 {vdd}

* bias from a real mirror, 1 uA drawn out of IREF, gain code 7
iref iref 0 1u
rref iref 0 10g
vgt_on gt_on 0 {vdd}
vrp irp 0 0.3
vrm irm 0 0.3
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror

* input through the pin's source impedance
vpin vpin 0 0.3
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p

* ramp at 0.5 V/us from ground
vramp ramp 0 pwl(0 0 100n 0 1300n 0.6)

xdut vcomp 0 ramp vin out pbias 0 0 0 0 0 0 eadc_comp
xload vdd 0 out 0 load_q eadc_pulse

* tail current
* Read from a copy of xtail whose drain follows the tail net, because net names outlive extraction
* and device names do not. The copy sees the tail's own Vsg and Vsd, so it shows the tail squeezed
* against VDD, which the supply current would mix with the second stage and the DAC.
etail tail_follow 0 xdut.tail 0 1
vtail tail_copy tail_follow 0
xtail_copy tail_copy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=32 ad={16*4*0.29} as={17*4*0.29} pd={16*2*(4+0.29)} ps={17*2*(4+0.29)}

.option klu
.tran 0.2n 1300n

* delay from the crossing
.meas tran tcross when v(ramp)=v(vin) cross=1
.meas tran tout when v(out)='vdd/2' rise=1
.meas tran delay_ns param='(tout-tcross)*1e9'

* supply current before and after the crossing
.meas tran ibefore avg i(vcomp) from=200n to=500n
.meas tran iafter avg i(vcomp) from=1000n to=1300n
.meas tran idd_ua param='-min(ibefore,iafter)*1e6'

* tail current before and after the crossing
.meas tran tail_before avg i(vtail) from=200n to=500n
.meas tran tail_after avg i(vtail) from=1000n to=1300n
.meas tran tail_before_ua param='tail_before*1e6'
.meas tran tail_after_ua param='tail_after*1e6'
.meas tran tail_ratio param='tail_after/tail_before'

* ramp load below (0.05 to 0.25 V), through (0.25 to 0.35 V) and above (0.35 to 0.55 V) the crossing
.meas tran ibelow avg i(vramp) from=200n to=600n
.meas tran ithrough avg i(vramp) from=600n to=800n
.meas tran iabove avg i(vramp) from=800n to=1200n
.meas tran ramp_load_below_ff param='-ibelow/0.5e6*1e15'
.meas tran ramp_load_through_ff param='-ithrough/0.5e6*1e15'
.meas tran ramp_load_above_ff param='-iabove/0.5e6*1e15'
.end
