* eadc_tgate on-resistance and leakage

.include ../spice/eadc_tgate.sp

.param rst=1 va=0.05

vdd VDD 0 {vdd}
vss VSS 0 0
vrst RST VSS {rst*vdd}
va A VSS {va}

xdut VDD VSS A VSS RST eadc_tgate

.control
set num_threads=1
setplot const
let ron_kohm = 0
let leak_na = 0

* on, 50 mV across
op
let const.ron_kohm = 0.05/(-i(va))/1k

* off, ramp at its highest
alterparam rst = 0
alterparam va = 0.66
reset
op
let const.leak_na = abs(i(va))/1n
setplot const

print ron_kohm leak_na
.endc
.end
