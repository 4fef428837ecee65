comp_headroom: eadc_comp supply current and delay against the input level

.include ../spice/eadc_mirror.sp

* supplies, the comparator on its own source
* Every current in the comparator but its tail is a fixed copy whose drain has room at any input,
* so a drop of the comparator's current with the input level is the tail's.
vdd vdd 0 {vdd}
vcomp vcomp 0 {vdd}

* bias from a real mirror, 1 uA drawn out of IREF, gain code 7
iref iref 0 1u
rref iref 0 10g
vgt_on gt_on 0 {vdd}
vrp irp 0 0.3
vrm irm 0 0.3
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror

vpin vpin 0 0.2
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p

* ramp at 0.5 V/us from 0.2 V below the input
vramp ramp 0 0

xdut vcomp 0 ramp vin out pbias 0 0 0 0 0 0 eadc_comp
xload vdd 0 out 0 load_q eadc_pulse

.option klu

.control
save v(ramp) v(vin) v(out) i(vcomp)
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.38
let levels[2] = 0.5
let currents = vector(3)
let delays = vector(3)
let half = @vdd[dc] / 2
let k = 0
while k < 3
  let level = levels[k]
  let start = level - 0.2
  let stop = level + 0.1
  alter vpin dc = level

  * comparator current with the ramp 50 mV below the input, then the delay from the crossing
  alter vramp pwl = [ 0 $&start 100n $&start 700n $&stop ]
  tran 0.2n 700n
  meas tran icomp avg i(vcomp) from=400n to=480n
  meas tran tcross when v(ramp)=v(vin) cross=1
  meas tran tout when v(out)=$&half rise=1
  let current = -icomp * 1e6
  let delay = (tout - tcross) * 1e9
  set currentua = $&current
  set delayns = $&delay
  setplot const
  let currents[k] = $currentua
  let delays[k] = $delayns
  destroy all
  let k = k + 1
end

let idd_ua_0p2 = currents[0]
let idd_ua_0p38 = currents[1]
let idd_ua_0p5 = currents[2]
let idd_drop_pct_0p38 = (currents[0] - currents[1]) / currents[0] * 100
let idd_drop_pct_0p5 = (currents[0] - currents[2]) / currents[0] * 100
let delay_ns_0p2 = delays[0]
let delay_ns_0p38 = delays[1]
let delay_ns_0p5 = delays[2]
print idd_ua_0p2 idd_ua_0p38 idd_ua_0p5 idd_drop_pct_0p38 idd_drop_pct_0p5 delay_ns_0p2 delay_ns_0p38 delay_ns_0p5
.endc
.end
