* eadc_pulse: level-set, reset-dominant pulse former

.subckt eadc_pulse VDD VSS CMP RST Q

* Set term, CMP high while RST is low
* The set is a level, so a comparator that is already high at release still sets Q.
xi1n cmp_n CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xi1p cmp_n CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xs1n set cmp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xs2n set RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xs1p s_mid cmp_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}
xs2p set RST s_mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}

* NOR latch, RST wins
xl1n q_int RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xl2n q_int q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xl1p l_mid RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}
xl2p q_int q_b l_mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}
xl3n q_b set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xl4n q_b q_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xl3p b_mid set VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}
xl4p q_b q_int b_mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)}

* Output buffer
* Q is taken from q_b through an inverter, one gate sooner than from q_int.
xo1n Q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={0.65*0.29} as={0.65*0.29} pd={2*(0.65+0.29)} ps={2*(0.65+0.29)}
xo1p Q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad={1.3*0.29} as={1.3*0.29} pd={2*(1.3+0.29)} ps={2*(1.3+0.29)}

* Estimated wire loads
cw_cmpn cmp_n VSS 1f
cw_set set VSS 1f
cw_qint q_int VSS 1f
cw_qb q_b VSS 1f

.ends eadc_pulse
