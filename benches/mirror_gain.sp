* eadc_mirror gain code sweep

.include ../spice/eadc_mirror.sp

.param gt0=0 gt1=0 gt2=0 gt3=0 vout=0.3

vdd VDD 0 {vdd}
vss VSS 0 0

* 1 uA out of the pin, 10 Gohm source resistance
iref IREF VSS 1u
rref IREF VSS 10g

vg0 GT0 VSS {gt0*vdd}
vg1 GT1 VSS {gt1*vdd}
vg2 GT2 VSS {gt2*vdd}
vg3 GT3 VSS {gt3*vdd}

* ramp nodes held at one voltage
vrp IRP VSS {vout}
vrm IRM VSS {vout}

* one comparator tail unit on PBIAS, drain at a tail's working level
xunit unit_d PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
vunit unit_d VSS {vdd - 0.3}

xdut VDD VSS IREF GT0 GT1 GT2 GT3 IRP IRM PBIAS eadc_mirror

.control
set num_threads=1
setplot const
let gain = vector(16)
let gainm = vector(16)
let idd = vector(16)
let v_iref = 0
let unit_na = 0
let v_pbias = 0
let i_low = 0
let i_high = 0
let code = 0

* code sweep at 0.3 V
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam gt0 = $&b0
  alterparam gt1 = $&b1
  alterparam gt2 = $&b2
  alterparam gt3 = $&b3
  reset
  op
  let const.gain[const.code] = i(vrp)/1u
  let const.gainm[const.code] = i(vrm)/1u
  let const.idd[const.code] = -i(vdd)/1u
  if const.code = 7
    let const.v_iref = v(iref)
    let const.unit_na = i(vunit)/1n
    let const.v_pbias = v(pbias)
  end
  setplot const
  let code = code + 1
end

let steps = 100*(gain[1,15] - gain[0,14])
let gain_code0 = gain[0]
let gain_code7 = gain[7]
let gain_code15 = gain[15]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let mismatch_code7_pct = 100*(gain[7]/gainm[7] - 1)
let idd_ua = mean(idd)

* compliance at code 15
alterparam gt0 = 1
alterparam gt1 = 1
alterparam gt2 = 1
alterparam gt3 = 1
alterparam vout = 0.1
reset
op
let const.i_low = i(vrp)
alterparam vout = 0.66
reset
op
let const.i_high = i(vrp)
setplot const
let drop_code15_pct = 100*(1 - i_high/i_low)

print gain_code0 gain_code7 gain_code15
print step_max_pct step_min_pct mismatch_code7_pct
print drop_code15_pct idd_ua v_iref
print unit_na v_pbias
.endc
.end
