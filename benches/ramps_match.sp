* eadc_ramps slope mismatch of the two ramps at GTRIM 7

vdd VDD 0 {vdd}
vss VSS 0 0

* 1 uA out of the pin, 10 Gohm source resistance
iref IREF VSS 1u
rref IREF VSS 10g

* GTRIM = 7
vg0 GT0 VSS {vdd}
vg1 GT1 VSS {vdd}
vg2 GT2 VSS {vdd}
vg3 GT3 VSS 0

* ramp_rst through a kit inverter, both ramps released at 100 ns
vrst rst_in VSS pwl(0 0 100n 0 100.2n {vdd})
xrst rst_in VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1

* comparator input gates
cgp RAMPP VSS 57f
cgm RAMPM VSS 57f

xdut VDD VSS IREF GT0 GT1 GT2 GT3 RST RAMPP RAMPM PBIAS eadc_ramps

.option klu

.control
set num_threads=1
save v(rampp) v(rampm) v(rst)
tran 1n 920n 0 5n

* slopes from 200 ns to 800 ns after release
meas tran t_rel when v(rst)=0.9 fall=1
let t_a = t_rel + 200n
let t_b = t_rel + 800n
meas tran vp_a find v(rampp) at=$&t_a
meas tran vp_b find v(rampp) at=$&t_b
meas tran vm_a find v(rampm) at=$&t_a
meas tran vm_b find v(rampm) at=$&t_b

let slope_p_vus = (vp_b - vp_a)/0.6u/1meg
let slope_m_vus = (vm_b - vm_a)/0.6u/1meg
let slope_mismatch_pct = 100*(slope_p_vus/slope_m_vus - 1)
print slope_p_vus slope_m_vus slope_mismatch_pct
.endc
.end
