comp_headroom: eadc_comp tail current and delay against the input level

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 0.5u

vpin vpin 0 0.2
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p

* ramp at 0.5 V/us, held at ground for the first 100 ns
vramp ramp 0 pwl(0 0 100n 0 1300n 0.6)

vot ot 0 0
xdut vdd 0 ramp vin out ibias ot ot ot ot ot ot eadc_comp
xload out 0 0 vlogic vlogic loadout sky130_fd_sc_hd__inv_1

.control
save v(ramp) v(vin) v(out) @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id]
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.38
let levels[2] = 0.5
let tails = vector(3)
let delays = vector(3)
let half = @vdd[dc] / 2
let k = 0
while k < 3
  let level = levels[k]
  alter vpin dc = level

  * tail current with the ramp held at the input
  alter vramp pwl = [ 0 $&level 1n $&level ]
  op
  let tail = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id]) * 1e6
  set tailua = $&tail
  destroy all

  * delay from the crossing
  alter vramp pwl = [ 0 0 100n 0 1300n 0.6 ]
  tran 0.5n 1300n
  meas tran tcross when v(ramp)=v(vin) cross=1
  meas tran tout when v(out)=$&half rise=1
  let delay = (tout - tcross) * 1e9
  set delayns = $&delay
  setplot const
  let tails[k] = $tailua
  let delays[k] = $delayns
  destroy all
  let k = k + 1
end

let tail_ua_0p2 = tails[0]
let tail_ua_0p38 = tails[1]
let tail_ua_0p5 = tails[2]
let tail_drop_pct_0p38 = (tails[0] - tails[1]) / tails[0] * 100
let delay_ns_0p2 = delays[0]
let delay_ns_0p38 = delays[1]
let delay_ns_0p5 = delays[2]
print tail_ua_0p2 tail_ua_0p38 tail_ua_0p5 tail_drop_pct_0p38 delay_ns_0p2 delay_ns_0p38 delay_ns_0p5
.endc
.end
