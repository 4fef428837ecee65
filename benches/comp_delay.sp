comp_delay: eadc_comp delay, supply current and ramp loading at VIN = 0.3 V

* supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 0.5u

* input through the pin's source impedance
vpin vpin 0 0.3
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p

* ramp at 0.5 V/us from ground
vramp ramp 0 pwl(0 0 100n 0 1300n 0.6)

* trim code 0
vot ot 0 0

xdut vdd 0 ramp vin out ibias ot ot ot ot ot ot eadc_comp
xload out 0 0 vlogic vlogic loadout sky130_fd_sc_hd__inv_1

.tran 0.5n 1300n
.meas tran tcross when v(ramp)=v(vin) cross=1
.meas tran tout when v(out)='vdd/2' rise=1
.meas tran delay_ns param='(tout-tcross)*1e9'
.meas tran ibefore avg i(vdd) from=200n to=500n
.meas tran iafter avg i(vdd) from=1000n to=1300n
.meas tran idd_ua param='-min(ibefore,iafter)*1e6'
.meas tran qramp integ i(vramp) from=100n to=1300n
.meas tran ramp_cap_ff param='-qramp/0.6*1e15'
.end
