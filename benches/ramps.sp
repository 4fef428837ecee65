* eadc_ramps slope, pedestal and gain code for 0.5 V/us

.include ../spice/eadc_ramps.sp

.param gt0=1 gt1=1 gt2=1 gt3=0

vdd VDD 0 {vdd}
vss VSS 0 0

* 1 uA out of the pin, 10 Gohm source resistance
iref IREF VSS 1u
rref IREF VSS 10g

vg0 GT0 VSS {gt0*vdd}
vg1 GT1 VSS {gt1*vdd}
vg2 GT2 VSS {gt2*vdd}
vg3 GT3 VSS {gt3*vdd}

* ramp_rst through a kit inverter, released at 100 ns and set again at 1100 ns
vrst rst_in VSS pwl(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0)
xrst rst_in VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1

* comparator gates stood in for by 0.1 pF each
cgp RAMPP VSS 0.1p
cgm RAMPM VSS 0.1p

* comparator bias diodes
xdp IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm IBM IBM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM IBP IBM eadc_ramps

.control
set num_threads=1
save v(rampp) v(rampm) v(rst)
setplot const
let codes = vector(5)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 7
let codes[3] = 11
let codes[4] = 15
let slopes = vector(5)
let slope_p_vus = 0
let slope_m_vus = 0
let v_1000_p = 0
let v_1000_m = 0
let pedestal_p_mv = 0
let pedestal_m_mv = 0
let index = 0

* slope at each code, 200 ns to 800 ns after release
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
  tran 1n 1110n 0 5n
  meas tran t_rel when v(rst)=0.9 fall=1
  let t_a = t_rel + 200n
  let t_b = t_rel + 800n
  let t_end = t_rel + 1000n
  let t_ped = t_rel - 2n
  meas tran vp_a find v(rampp) at=$&t_a
  meas tran vp_b find v(rampp) at=$&t_b
  meas tran vm_a find v(rampm) at=$&t_a
  meas tran vm_b find v(rampm) at=$&t_b
  let const.slopes[const.index] = (vp_b - vp_a)/0.6u/1meg
  if const.code = 7
    meas tran vp_end find v(rampp) at=$&t_end
    meas tran vm_end find v(rampm) at=$&t_end
    meas tran vp_ped find v(rampp) at=$&t_ped
    meas tran vm_ped find v(rampm) at=$&t_ped
    let const.slope_p_vus = (vp_b - vp_a)/0.6u/1meg
    let const.slope_m_vus = (vm_b - vm_a)/0.6u/1meg
    let const.v_1000_p = vp_end
    let const.v_1000_m = vm_end
    let const.pedestal_p_mv = vp_ped*1000
    let const.pedestal_m_mv = vm_ped*1000
  end
  setplot const
  let index = index + 1
end

* code for 0.5 V/us, linear between the two codes around it
let gtrim_for_half = -1
let index = 0
while index < 4
  let s0 = slopes[index]
  let s1 = slopes[index + 1]
  if s0 <= 0.5
    if s1 > 0.5
      let gtrim_for_half = codes[index] + (0.5 - s0)/(s1 - s0)*(codes[index + 1] - codes[index])
    end
  end
  let index = index + 1
end

let slope_mismatch_pct = 100*(slope_p_vus/slope_m_vus - 1)
let slope_code0_vus = slopes[0]
let slope_code15_vus = slopes[4]
print slope_p_vus slope_m_vus slope_mismatch_pct
print v_1000_p v_1000_m pedestal_p_mv pedestal_m_mv
print slope_code0_vus slope_code15_vus gtrim_for_half
.endc
.end
