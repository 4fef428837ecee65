* eadc_pulse set at and after ramp release

vdd VDD 0 {vdd}
vss VSS 0 0

* ramp_rst falls at 100 ns and rises again at 1100 ns, through a kit inverter
vrst rst_in VSS pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0)
xrst rst_in VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1

* case 1, comparator high through the release
* case 2, comparator rises 300 ns after it
vhigh cmp1_in VSS 0
xc1 cmp1_in VSS VSS VDD VDD CMP1 sky130_fd_sc_hd__inv_1
vlate cmp2_in VSS pwl(0 {vdd} 400n {vdd} 400.1n 0)
xc2 cmp2_in VSS VSS VDD VDD CMP2 sky130_fd_sc_hd__inv_1

xdut1 VDD VSS CMP1 RST Q1 eadc_pulse
xdut2 VDD VSS CMP2 RST Q2 eadc_pulse
xl1 Q1 VSS VSS VDD VDD load1 sky130_fd_sc_hd__buf_1
xl2 Q2 VSS VSS VDD VDD load2 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 20p 1300n
meas tran t_rel when v(rst)={vdd/2} fall=1
meas tran t_q1 when v(q1)={vdd/2} rise=1
meas tran t_cmp2 when v(cmp2)={vdd/2} rise=1
meas tran t_q2 when v(q2)={vdd/2} rise=1
meas tran q1_before max v(q1) from=1n to=95n
meas tran q2_before max v(q2) from=1n to=95n
meas tran q1_after max v(q1) from=1110n to=1300n
let q_delay_ns = (t_q1 - t_rel)/1n
let q_edge_ns = (t_q2 - t_cmp2)/1n
let q_worst = q1_before
if q_worst < q2_before
  let q_worst = q2_before
end
if q_worst < q1_after
  let q_worst = q1_after
end
let q_low_while_rst = 0
if q_worst < vdd/10
  let q_low_while_rst = 1
end
print q_delay_ns q_edge_ns q_low_while_rst
.endc
.end
