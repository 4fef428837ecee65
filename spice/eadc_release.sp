* eadc_release: release delay on ramp_rst, and the OR that lets an assertion through at once

.subckt eadc_release VDD VSS RST RST_CORE

* Delay
* The logic ends its sign-detector clear on the same FREF edge that releases RST, and a pulse
* former can set at the moment of release, so the core sees the release 3.5 ns late at ff_hot
* and 7.4 ns at ss_cold (benches/release.sp). One RC between two kit inverters does it with
* four gate transitions a conversion where eleven delay cells took 88, and its resistor and
* MIM follow the res and cap corners, which the kit's corners pair with the transistors.
xdrive RST VSS VSS VDD VDD rst_n sky130_fd_sc_hd__inv_1
xr rst_n rst_rc VSS sky130_fd_pr__res_high_po w=1 l=74 $ about 24 kohm at tt
xc rst_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, RC near 5 ns
xrecv rst_rc VSS VSS VDD VDD rst_delayed sky130_fd_sc_hd__inv_1 $ the one slow edge it sees comes once a conversion

* The OR passes the assertion at FS falling straight through, because a late reset would let
* a pulse former set after the FC gate has closed.
xor RST rst_delayed VSS VSS VDD VDD RST_CORE sky130_fd_sc_hd__or2_1

* estimated wire loads
cwdrive rst_n VSS 1f
cwdelayed rst_delayed VSS 2f
.ends eadc_release
