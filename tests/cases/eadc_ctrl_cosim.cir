eadc_ctrl in d_cosim, one conversion at +40 mV

* FREF rises at 500 ns and every 1 us after it, so FS rises at 2.5 us. FC rises at 3.75 ns
* past every 5 ns step, which lands the counter on 16 counts for the 80 ns window.
vcontrol control 0 0
afref control fref fref_clock
.model fref_clock d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] init_phase=0)
afc control fc fc_clock
.model fc_clock d_osc(cntl_array=[-1 1] freq_array=[200e6 200e6] init_phase=270)

* Reset from 100 to 300 ns, then PULSEM at 600 ns and PULSEP at 680 ns after FS rises
astimulus [rst_n pulsep pulsem] stimulus
.model stimulus d_source(input_file="tests/cases/eadc_ctrl_cosim.stim")

adut [pulsem pulsep rst_n fc fref] [ramp_rst_n dv sign1 sign0 mag3 mag2 mag1 mag0] dut
.model dut d_cosim simulation="build/rtl/eadc_ctrl_cosim.so"

abridge [ramp_rst_n dv sign1 sign0 mag3 mag2 mag1 mag0]
+ [a_ramp_rst_n a_dv a_sign1 a_sign0 a_mag3 a_mag2 a_mag1 a_mag0] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
tran 1n 5u
meas tran ramp_release when v(a_ramp_rst_n)=0.5 rise=1 td=200n
meas tran dv_rise when v(a_dv)=0.5 rise=1 td=200n
meas tran ramp_low find v(a_ramp_rst_n) at=3.6u
meas tran dv_late find v(a_dv) at=4.6u
meas tran s1 find v(a_sign1) at=4.6u
meas tran s0 find v(a_sign0) at=4.6u
meas tran m3 find v(a_mag3) at=4.6u
meas tran m2 find v(a_mag2) at=4.6u
meas tran m1 find v(a_mag1) at=4.6u
meas tran m0 find v(a_mag0) at=4.6u
let ramp_high = 1 - ramp_low
let mag = 8 * m3 + 4 * m2 + 2 * m1 + m0
let sign = 2 * s1 + s0
let release_ns = ramp_release * 1e9
let dv_ns = dv_rise * 1e9
print mag sign dv_late ramp_high release_ns dv_ns
.endc
.end
