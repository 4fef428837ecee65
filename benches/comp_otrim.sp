comp_otrim: eadc_comp trip point against VIN = 0.3 V at every OTRIM code

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 0.5u

vpin vpin 0 0.3
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p

* DC servo on RAMP: the loop holds the second-stage node at mid supply, which
* puts RAMP at the trip point in one operating point per code.
bramp ramp 0 v = 0.3 - 0.2 * (v(xdut.x) - vdd / 2)

vot0 ot0 0 0
vot1 ot1 0 0
vot2 ot2 0 0
vot3 ot3 0 0
vot4 ot4 0 0
vot5 ot5 0 0

xdut vdd 0 ramp vin out ibias ot0 ot1 ot2 ot3 ot4 ot5 eadc_comp
xload out 0 0 vlogic vlogic loadout sky130_fd_sc_hd__inv_1

.control
save v(ramp) v(vin)
let supply = @vdd[dc]
let offsets = vector(64)
let code = -32
while code < 32
  * two's complement bits of the code
  let word = code + 64 - 64 * floor((code + 64) / 64)
  let b0 = supply * (word - 2 * floor(word / 2))
  let b1 = supply * (floor(word / 2) - 2 * floor(word / 4))
  let b2 = supply * (floor(word / 4) - 2 * floor(word / 8))
  let b3 = supply * (floor(word / 8) - 2 * floor(word / 16))
  let b4 = supply * (floor(word / 16) - 2 * floor(word / 32))
  let b5 = supply * (floor(word / 32) - 2 * floor(word / 64))
  alter vot0 dc = b0
  alter vot1 dc = b1
  alter vot2 dc = b2
  alter vot3 dc = b3
  alter vot4 dc = b4
  alter vot5 dc = b5

  op
  let trip = (v(ramp) - v(vin)) * 1000
  set tripmv = $&trip
  setplot const
  let offsets[code + 32] = $tripmv
  destroy all
  let code = code + 1
end

* step figures
let steps = offsets[1,63] - offsets[0,62]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let nonmonotonic_steps = 0
let k = 0
while k < 63
  if steps[k] le 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let k = k + 1
end
let range_lo_mv = offsets[0]
let range_hi_mv = offsets[63]
let offset_code0_mv = offsets[32]
print step_max_mv step_min_mv nonmonotonic_steps range_lo_mv range_hi_mv offset_code0_mv
.endc
.end
