* eadc_ramps slope, pedestal and gain codes, each ramp loaded by its comparator

* eadc_ramps has no cell of its own in eadc.toml, and ramps.toml holds only the core, so each
* configuration takes from these files what it does not supply itself.
.include ../spice/eadc_ramps.sp
.include ../spice/eadc_comp.sp
.include ../spice/eadc_pulse.sp

.param gt0=1 gt1=1 gt2=1 gt3=0 vinp_level=0.3

vdd VDD 0 {vdd}
vss VSS 0 0

* 1 uA out of the pin, 10 Gohm source resistance
iref IREF VSS 1u
rref IREF VSS 10g

vg0 GT0 VSS {gt0*vdd}
vg1 GT1 VSS {gt1*vdd}
vg2 GT2 VSS {gt2*vdd}
vg3 GT3 VSS {gt3*vdd}

* ramp_rst through a kit inverter, released at 100 ns
vrst rst_in VSS pwl(0 0 100n 0 100.2n {vdd})
xrst rst_in VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1

xdut VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS eadc_ramps

* comparator inputs through the pin's source impedance
vpinp vpinp VSS {vinp_level}
vpinm vpinm VSS 0.3
xrinp vpinp vinp VSS sky130_fd_pr__res_high_po w=1 l=61
xrinm vpinm vinm VSS sky130_fd_pr__res_high_po w=1 l=61
cinp vinp VSS 1p
cinm vinm VSS 1p

* comparators and pulse formers
xcompp VDD VSS RAMPP vinp cmpp PBIAS VSS VSS VSS VSS VSS VSS eadc_comp
xcompm VDD VSS RAMPM vinm cmpm PBIAS VSS VSS VSS VSS VSS VSS eadc_comp
xpulsep VDD VSS cmpp RST pulsep eadc_pulse
xpulsem VDD VSS cmpm RST pulsem eadc_pulse

.option klu

.control
set num_threads=1
save v(rampp) v(rampm) v(rst) v(pulsep) v(pulsem)
setplot const
let codes = vector(5)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 7
let codes[3] = 11
let codes[4] = 15
let slopes = vector(5)
let chords = vector(5)
let differences = vector(5)
let index = 0

* slopes at each code
* The chord from 200 to 800 ns after release passes the crossing at 0.3 V, where the comparator's
* gate load changes, so the gain code is taken from the slope below the crossing, which sets the LSB.
* That slope runs from 200 ns after release to the ramp's arrival at 0.25 V.
while index < 5
  let code = codes[index]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam gt0 = $&b0
  alterparam gt1 = $&b1
  alterparam gt2 = $&b2
  alterparam gt3 = $&b3
  reset
  tran 1n 920n 0 5n
  meas tran t_rel when v(rst)=0.9 fall=1
  let t_a = t_rel + 200n
  let t_b = t_rel + 800n
  let t_held = t_rel - 2n
  meas tran vp_a find v(rampp) at=$&t_a
  meas tran vp_b find v(rampp) at=$&t_b
  meas tran vm_a find v(rampm) at=$&t_a
  meas tran vm_b find v(rampm) at=$&t_b
  meas tran tp_low when v(rampp)=0.25 rise=1
  meas tran tm_low when v(rampm)=0.25 rise=1
  let slope_p = (0.25 - vp_a)/(tp_low - t_a)/1meg
  let slope_m = (0.25 - vm_a)/(tm_low - t_a)/1meg
  let chord_p = (vp_b - vp_a)/0.6u/1meg
  let chord_m = (vm_b - vm_a)/0.6u/1meg
  echo slope_p_code{$&code}_vus = $&slope_p
  echo slope_m_code{$&code}_vus = $&slope_m
  echo chord_p_code{$&code}_vus = $&chord_p
  echo chord_m_code{$&code}_vus = $&chord_m
  let const.slopes[const.index] = (slope_p + slope_m)/2
  let const.chords[const.index] = (chord_p + chord_m)/2

  * pedestal at GTRIM 7: the level held before release and the below-crossing line at release
  if const.code = 7
    meas tran vp_held find v(rampp) at=$&t_held
    meas tran vm_held find v(rampm) at=$&t_held
    let held_p_mv = vp_held*1000
    let held_m_mv = vm_held*1000
    let pedestal_p_mv = (vp_a - slope_p*1meg*200n)*1000
    let pedestal_m_mv = (vm_a - slope_m*1meg*200n)*1000
    print held_p_mv held_m_mv pedestal_p_mv pedestal_m_mv
  end

  * time difference at +75 mV, the input of the gain trim's code-15 transition
  * Steps of at most 0.5 ns, because 5 ns steps moved the needed code by 0.7 at ff.
  alterparam vinp_level = 0.375
  reset
  tran 0.5n 1300n 0 0.5n
  let half = @vdd[dc]/2
  meas tran t_plus when v(pulsep)=$&half rise=1
  meas tran t_minus when v(pulsem)=$&half rise=1
  let difference_ns = (t_plus - t_minus)/1n
  echo difference_code{$&code}_ns = $&difference_ns
  let const.differences[const.index] = difference_ns
  alterparam vinp_level = 0.3
  setplot const
  let index = index + 1
end

* gain code for 0.5 V/us
* Linear between the two codes around it, and extrapolated from the end pair when the range
* misses, so that the margin then reads negative.
let gtrim_needed = codes[3] + (0.5 - slopes[3])/(slopes[4] - slopes[3])*(codes[4] - codes[3])
let gtrim_needed_chord = codes[3] + (0.5 - chords[3])/(chords[4] - chords[3])*(codes[4] - codes[3])
let index = 3
while index > 0
  let index = index - 1
  if slopes[index + 1] > 0.5
    let gtrim_needed = codes[index] + (0.5 - slopes[index])/(slopes[index + 1] - slopes[index])*(codes[index + 1] - codes[index])
  end
  if chords[index + 1] > 0.5
    let gtrim_needed_chord = codes[index] + (0.5 - chords[index])/(chords[index + 1] - chords[index])*(codes[index + 1] - codes[index])
  end
end
let gtrim_margin = gtrim_needed
if 15 - gtrim_needed < gtrim_margin
  let gtrim_margin = 15 - gtrim_needed
end
let gtrim_margin_chord = gtrim_needed_chord
if 15 - gtrim_needed_chord < gtrim_margin_chord
  let gtrim_margin_chord = 15 - gtrim_needed_chord
end
print gtrim_needed gtrim_margin gtrim_needed_chord gtrim_margin_chord

* gain code that the trim aims at
* The gain trim puts the code-15 transition at 75 mV, which is 30 FC periods (150 ns) of time
* difference. That includes the comparators' change of delay with input level, which the slope
* below the crossing leaves out, and at ff it moves the code by a code or more.
let target_ns = 150
let gtrim_trim_needed = codes[3] + (target_ns - differences[3])/(differences[4] - differences[3])*(codes[4] - codes[3])
let index = 3
while index > 0
  let index = index - 1
  if differences[index + 1] < target_ns
    let gtrim_trim_needed = codes[index] + (target_ns - differences[index])/(differences[index + 1] - differences[index])*(codes[index + 1] - codes[index])
  end
end
let gtrim_trim_margin = gtrim_trim_needed
if 15 - gtrim_trim_needed < gtrim_trim_margin
  let gtrim_trim_margin = 15 - gtrim_trim_needed
end
print gtrim_trim_needed gtrim_trim_margin
.endc
.end
