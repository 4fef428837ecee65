comp_otrim: eadc_comp trip point of OUT against VIN = 0.3 V at every OTRIM code

.include ../spice/eadc_mirror.sp

vdd vdd 0 {vdd}

* bias from a real mirror, 1 uA drawn out of IREF, gain code 7
* After the first operating point IREF is held at the voltage the current source gave it. With the
* current source alone every DC point falls back to gmin stepping, which is about 30 times slower.
iref iref 0 1u
rref iref 0 10g
rhold iref hold 1e15
vhold hold 0 0
vgt_on gt_on 0 {vdd}
vrp irp 0 0.3
vrm irm 0 0.3
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror

vpin vpin 0 0.3
xrin vpin vin 0 sky130_fd_pr__res_high_po w=1 l=61
cin vin 0 1p
vramp ramp 0 0.3

vot0 ot0 0 0
vot1 ot1 0 0
vot2 ot2 0 0
vot3 ot3 0 0
vot4 ot4 0 0
vot5 ot5 0 0

xdut vdd 0 ramp vin out pbias ot0 ot1 ot2 ot3 ot4 ot5 eadc_comp
xload vdd 0 out 0 load_q eadc_pulse

.control
save v(out) v(xdut.load_input) v(iref)
let supply = @vdd[dc]
let half = supply / 2

* hold IREF
op
let iref_volts = v(iref)
alter vhold dc = iref_volts
alter rhold = 1
destroy all

let trips = vector(64)
let gain_code0 = 0
let window_lo = 0.27
let window_hi = 0.33
let window_step = 0.0005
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

  * coarse sweep near the last trip, widened when the trip lies outside
  * A sweep in 0.5 mV steps is taken again in 0.1 mV steps around its crossing, so that the fine
  * sweep's short window holds the trip.
  set refine = 0
  if window_step gt 0.0002
    set refine = 1
  end
  dc vramp $&window_lo $&window_hi $&window_step
  let last = length(v(out)) - 1
  if v(out)[0] gt half or v(out)[last] lt half
    destroy all
    dc vramp 0.25 0.35 0.0005
    set refine = 1
  end
  if $refine
    meas dc wide when v(out)=$&half rise=1
    let lo = wide - 0.001
    let hi = wide + 0.001
    set lovalue = $&lo
    set hivalue = $&hi
    destroy all
    dc vramp $lovalue $hivalue 0.0001
  end
  meas dc coarse when v(out)=$&half rise=1
  let lo = coarse - 0.0003
  let hi = coarse + 0.00015
  set lovalue = $&lo
  set hivalue = $&hi
  destroy all

  * fine sweep
  * It starts well below the trip, because a first point near it can converge on the switched branch.
  * 0.3 mV below gave every figure of the 0.8 mV start at all three corners and both temperatures,
  * in half the time.
  dc vramp $lovalue $hivalue 0.00002
  meas dc trip when v(out)=$&half rise=1
  if code = 0
    let trip_below = trip - 0.00002
    let trip_above = trip + 0.00002
    meas dc stage1_below find v(xdut.load_input) at=$&trip_below
    meas dc stage1_above find v(xdut.load_input) at=$&trip_above
    let gain = (stage1_above - stage1_below) / 0.00004
    set gainvalue = $&gain
  end
  set tripvalue = $&trip
  setplot const
  let trips[code + 32] = $tripvalue
  if code = 0
    let gain_code0 = $gainvalue
  end
  let window_lo = trips[code + 32] - 0.0003
  let window_hi = trips[code + 32] + 0.0008
  let window_step = 0.0001
  destroy all
  let code = code + 1
end

* step and range, relative to code 0
let offsets = (trips - trips[32]) * 1000
let steps = offsets[1,63] - offsets[0,62]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let step_mean_mv = (offsets[63] - offsets[0]) / 63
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
let offset_code0_mv = (trips[32] - 0.3) * 1000
print step_max_mv step_min_mv step_mean_mv nonmonotonic_steps range_lo_mv range_hi_mv offset_code0_mv gain_code0
.endc
.end
