* Ramp release at the core against the end of the sign-detector clear

.include ../spice/eadc_tgate.sp

vdd VDD 0 {vdd}
vss VSS 0 0
.option klu

* FREF rises at 0.5, 1.5 and 2.5 us
* The first two FS edges bring the divider and the clear flop to a known state, so the figures
* are taken at FS falling (1.5 us) and at the FS rise after a read edge (2.5 us).
vfref fref_in VSS pulse({vdd} 0 500n 100p 100p 500n 1u)
xfref fref_in VSS VSS VDD VDD FREF sky130_fd_sc_hd__inv_2
vhold hold_in VSS pwl(0 0 200n 0 200.1n {vdd})
xhold hold_in VSS VSS VDD VDD hold sky130_fd_sc_hd__inv_1

* Divider
xfs FREF fs_n hold_n1 VSS VSS VDD VDD fs sky130_fd_sc_hd__dfrtp_1
xfsinv fs VSS VSS VDD VDD fs_n sky130_fd_sc_hd__clkinv_1
xholdinv1 hold VSS VSS VDD VDD hold_n1 sky130_fd_sc_hd__clkinv_1

* Clear flop and its gates
xclearinv fs VSS VSS VDD VDD clear_reset_n sky130_fd_sc_hd__clkinv_1
xclear FREF VDD clear_reset_n VSS VSS VDD VDD clear_reg sky130_fd_sc_hd__dfrtn_1
xupnor clear_reg hold VSS VSS VSS VDD VDD up_reset_n sky130_fd_sc_hd__nor3_1
xdownnor clear_reg hold VSS VSS VSS VDD VDD down_reset_n sky130_fd_sc_hd__nor3_1
xvinmnor clear_reg hold VSS VSS VDD VDD vinm_reset_n sky130_fd_sc_hd__nor2_1
xvinpnor clear_reg hold VSS VSS VDD VDD vinp_reset_n sky130_fd_sc_hd__nor2_1
xbothnor clear_reg hold VSS VSS VDD VDD both_reset_n sky130_fd_sc_hd__nor2_1
xvalidnor fs clear_reg hold VSS VSS VDD VDD valid_next sky130_fd_sc_hd__nor3_1
xsyncnor1 clear_reg hold VSS VSS VDD VDD sync0_reset_n sky130_fd_sc_hd__nor2_1
xsyncnor2 clear_reg hold VSS VSS VDD VDD sync1_reset_n sky130_fd_sc_hd__nor2_1
xcountnor0 clear_reg hold VSS VSS VDD VDD count0_reset_n sky130_fd_sc_hd__nor2_1
xcountnor1 clear_reg hold VSS VSS VDD VDD count1_reset_n sky130_fd_sc_hd__nor2_1
xcountnor2 clear_reg hold VSS VSS VDD VDD count2_reset_n sky130_fd_sc_hd__nor2_1
xcountnor3 clear_reg hold VSS VSS VDD VDD count3_reset_n sky130_fd_sc_hd__nor2_1
xcountnor4 clear_reg hold VSS VSS VDD VDD count4_reset_n sky130_fd_sc_hd__nor2_1

* Sign detector and sign latches, idle
xup VSS VDD up_reset_n VSS VSS VDD VDD up sky130_fd_sc_hd__dfrtp_1
xdown VSS VDD down_reset_n VSS VSS VDD VDD down sky130_fd_sc_hd__dfrtp_1
xvinm VSS VDD vinm_reset_n VSS VSS VDD VDD vinm_first sky130_fd_sc_hd__dfrtp_1
xvinp VSS VDD vinp_reset_n VSS VSS VDD VDD vinp_first sky130_fd_sc_hd__dfrtp_1
xboth VSS VDD both_reset_n VSS VSS VDD VDD both sky130_fd_sc_hd__dfrtp_1

* Reset pins of the synchroniser and counter
xsync0 VSS VSS sync0_reset_n VSS VSS VDD VDD sync0 sky130_fd_sc_hd__dfrtp_1
xsync1 VSS VSS sync1_reset_n VSS VSS VDD VDD sync1 sky130_fd_sc_hd__dfrtp_1
xcount0 VSS VSS count0_reset_n VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtp_1
xcount1 VSS VSS count1_reset_n VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtp_1
xcount2 VSS VSS count2_reset_n VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtp_1
xcount3 VSS VSS count3_reset_n VSS VSS VDD VDD count3 sky130_fd_sc_hd__dfrtp_1
xcount4 VSS VSS count4_reset_n VSS VSS VDD VDD count4 sky130_fd_sc_hd__dfrtp_1

* Other loads on FS
xfsload1 VSS VSS fs VSS VSS VDD VDD fs_load1 sky130_fd_sc_hd__a21oi_1
xfsload2 VSS VSS fs VSS VSS VDD VDD fs_load2 sky130_fd_sc_hd__a21oi_1
xfsload3 VSS VSS fs VSS VSS VDD VDD fs_load3 sky130_fd_sc_hd__a21oi_1
xfsload4 VSS VSS fs VSS VSS VDD VDD fs_load4 sky130_fd_sc_hd__a21oi_1
xfcgate VSS fs VSS VSS VDD VDD fc_run sky130_fd_sc_hd__dlclkp_1

* Ramp reset flop
xholdinv2 hold VSS VSS VDD VDD hold_n2 sky130_fd_sc_hd__clkinv_1
xramp FREF fs hold_n2 VSS VSS VDD VDD RAMP_RST sky130_fd_sc_hd__dfstp_1

* Other flops on FREF
xfref1 FREF VSS VDD VSS VSS VDD VDD sign0 sky130_fd_sc_hd__dfrtn_1
xfref2 FREF VSS VDD VSS VSS VDD VDD sign1 sky130_fd_sc_hd__dfrtn_1
xfref3 FREF VSS VDD VSS VSS VDD VDD mag0 sky130_fd_sc_hd__dfrtn_1
xfref4 FREF VSS VDD VSS VSS VDD VDD mag1 sky130_fd_sc_hd__dfrtn_1
xfref5 FREF VSS VDD VSS VSS VDD VDD mag2 sky130_fd_sc_hd__dfrtn_1
xfref6 FREF VSS VDD VSS VSS VDD VDD mag3 sky130_fd_sc_hd__dfrtn_1
xfref7 FREF valid_next VDD VSS VSS VDD VDD valid sky130_fd_sc_hd__dfrtn_1
xfref8 FREF VDD valid VSS VSS VDD VDD dv sky130_fd_sc_hd__dfrtp_1
xfref9 FREF VSS VDD VSS VSS VDD VDD hold0 sky130_fd_sc_hd__dfstp_1
xfref10 FREF VSS VDD VSS VSS VDD VDD hold1 sky130_fd_sc_hd__dfstp_1

* Release delay and OR, the core's own block
xrelease VDD VSS RAMP_RST rst_core eadc_release

* ramp_rst loads in the core
xswp VDD VSS VSS VSS rst_core eadc_tgate
xswm VDD VSS VSS VSS rst_core eadc_tgate
xpulsep VDD VSS VSS rst_core pulsep eadc_pulse
xpulsem VDD VSS VSS rst_core pulsem eadc_pulse

* Estimated wire loads
* The logic is not placed yet. RAMP_RST carries the route to the core and the core's own 5 fF.
cwfref FREF VSS 20f
cwfs fs VSS 10f
cwclear clear_reg VSS 15f
cwramp RAMP_RST VSS 25f
cwrstcore rst_core VSS 25f
cwrstramps rst_core VSS 10f

.control
set num_threads=1
save vdd fref ramp_rst rst_core up_reset_n down_reset_n vinm_reset_n vinp_reset_n both_reset_n
tran 10p 2.6u 0 2n

* Assertion at FS falling
meas tran t_assert_logic when v(ramp_rst)={vdd/2} rise=1 td=1.4u
meas tran t_assert_core when v(rst_core)={vdd/2} rise=1 td=1.4u

* Release after a read edge
meas tran t_fref when v(fref)={vdd/2} rise=1 td=2.4u
meas tran t_up when v(up_reset_n)={vdd/2} rise=1 td=2.4u
meas tran t_down when v(down_reset_n)={vdd/2} rise=1 td=2.4u
meas tran t_vinm when v(vinm_reset_n)={vdd/2} rise=1 td=2.4u
meas tran t_vinp when v(vinp_reset_n)={vdd/2} rise=1 td=2.4u
meas tran t_both when v(both_reset_n)={vdd/2} rise=1 td=2.4u
meas tran t_release_logic when v(ramp_rst)={vdd/2} fall=1 td=2.4u
meas tran t_release_core when v(rst_core)={vdd/2} fall=1 td=2.4u

let t_clear_end = t_up
if t_down > t_clear_end
  let t_clear_end = t_down
end
if t_vinm > t_clear_end
  let t_clear_end = t_vinm
end
if t_vinp > t_clear_end
  let t_clear_end = t_vinp
end
if t_both > t_clear_end
  let t_clear_end = t_both
end

let margin_ns = (t_release_core - t_clear_end)/1n
let release_ns = (t_release_core - t_release_logic)/1n
let assert_ns = (t_assert_core - t_assert_logic)/1n
let clear_ns = (t_clear_end - t_fref)/1n
print margin_ns release_ns assert_ns clear_ns
.endc
.end
