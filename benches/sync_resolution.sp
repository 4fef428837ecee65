* Regeneration of the window synchroniser's latches and the MTBF of its closing edge

.option klu
.param latch_on = 1 chain_on = 0
vlatch LVDD 0 {vdd * latch_on}
vdd VDD 0 {vdd * chain_on}
vss VSS 0 0

* Latches held in their regenerating phase
* Each storage node starts from a value set by .ic, and the rest of its cell settles to it in the
* operating point. Each latch has a cell of its own, so one run moves all three.
.param start_master = 0 start_slave = 0 start_gate = 0
xmaster LVDD VSS LVDD VSS VSS LVDD LVDD master_q sky130_fd_sc_hd__dfrtp_1
xmasterload LVDD master_q LVDD VSS VSS LVDD LVDD master_load sky130_fd_sc_hd__dfrtp_1
xslave VSS VSS LVDD VSS VSS LVDD LVDD slave_q sky130_fd_sc_hd__dfrtp_1
xslaveload VSS slave_q LVDD VSS VSS LVDD LVDD slave_load sky130_fd_sc_hd__dfrtp_1
xgate LVDD VSS VSS VSS LVDD LVDD gate_clock sky130_fd_sc_hd__dlclkp_1
cwmaster master_q VSS 3f
cwslave slave_q VSS 3f
cwgate gate_clock VSS 10f
.ic v(xmaster.a_543_47)={start_master} v(xslave.a_1108_47)={start_slave} v(xgate.a_476_413)={start_gate}

* Data edge time
* The control script passes numbers to alterparam as text with six digits, which at 2 ns is
* 1e-15 s and would stop the search there. The time is split into three parts that each print exactly.
.param t_coarse = 1.8n t_fine = 0 t_finer = 0
.param t_data = {t_coarse + t_fine + t_finer}

* FC rises at 0.3 ns to load the flop with a one and at 2.3 ns for the measured edge, falls half a
* period later and then stays low, so that an unresolved flop is left to settle by itself.
vfc fc VSS pwl(0 0 0.3n 0 0.35n {vdd * chain_on} 1.3n {vdd * chain_on} 1.35n 0 2.3n 0 2.35n {vdd * chain_on} 4.8n {vdd * chain_on} 4.85n 0)
xfcgate fc VDD VSS VSS VDD VDD fc_run sky130_fd_sc_hd__dlclkp_1

* The window closes by the reset of window_open, so the flop sees its D fall at any phase of FC.
vopen open_in VSS pwl(0 0 {t_data} 0 {t_data + 50p} {vdd * chain_on})
xopen open_in VSS VSS VDD VDD window_open sky130_fd_sc_hd__inv_1
vclear clear_n VSS pwl(0 0 100p 0 150p {vdd * chain_on})

* Synchroniser
xsync0 fc_run window_open clear_n VSS VSS VDD VDD sync0 sky130_fd_sc_hd__dfrtp_1
xsync1 fc_run sync0 clear_n VSS VSS VDD VDD sync1 sky130_fd_sc_hd__dfrtp_1

* Other loads on fc_run
xopenflop fc_run VDD VSS VSS VSS VDD VDD open_load sky130_fd_sc_hd__dfrtn_1
xwindowgate fc_run sync1 VSS VSS VDD VDD count_clock sky130_fd_sc_hd__dlclkp_1

* Estimated wire loads
cwfcrun fc_run VSS 8f
cwsync0 sync0 VSS 3f

* Tight tolerances, set again before each run. At reltol 1e-6 the numerical error alone decides
* the flop within about 1e-14 s of the metastable point.
.option reltol=1e-7 abstol=1e-15 vntol=1e-12 method=gear

.control
set num_threads=1
let supply = @vlatch[dc]
let half = supply / 2
let low = 0.3 * supply
let high = 0.7 * supply
let period_ns = 5
let fc_hz = 200e6
let data_hz = 1e6
let runs = 0
let final_index = 0
let settled = 0
let setup_ns = 0

* Balance points
* A latch started above its balance point moves up within 1 ns and one started below moves down.
let floor_v = vector(3) * 0 + 0.3
let ceiling_v = vector(3) * 0 + 1.3
let middle_v = vector(3) * 0
let start_m = 0
let start_s = 0
let start_g = 0
let k = 0
while k lt 30
  let middle_v = (floor_v + ceiling_v) / 2
  let start_m = middle_v[0]
  let start_s = middle_v[1]
  let start_g = middle_v[2]
  alterparam start_master = $&start_m
  alterparam start_slave = $&start_s
  alterparam start_gate = $&start_g
  reset
  save xmaster.a_543_47 xslave.a_1108_47 xgate.a_476_413
  tran 10p 1n
  let runs = runs + 1
  let final_index = length(time) - 1
  if v(xmaster.a_543_47)[final_index] gt start_m
    let ceiling_v[0] = start_m
  else
    let floor_v[0] = start_m
  end
  if v(xslave.a_1108_47)[final_index] gt start_s
    let ceiling_v[1] = start_s
  else
    let floor_v[1] = start_s
  end
  if v(xgate.a_476_413)[final_index] gt start_g
    let ceiling_v[2] = start_g
  else
    let floor_v[2] = start_g
  end
  destroy all
  let k = k + 1
end
let balance_v = (floor_v + ceiling_v) / 2
let balance_master_v = balance_v[0]
let balance_slave_v = balance_v[1]
let balance_gate_v = balance_v[2]

* Growth from either side of the balance
* Half the difference of the two runs cancels what is left of the error in the balance point.
let imbalance_v = 1e-7
let start_m = balance_v[0] + imbalance_v
let start_s = balance_v[1] + imbalance_v
let start_g = balance_v[2] + imbalance_v
alterparam start_master = $&start_m
alterparam start_slave = $&start_s
alterparam start_gate = $&start_g
reset
save xmaster.a_543_47 xmaster.a_761_289 xslave.a_1108_47 xslave.a_1283_21 xgate.a_476_413 xgate.a_642_307
tran 2p 50n 0 20p
linearize
set above = $curplot
let start_m = balance_v[0] - imbalance_v
let start_s = balance_v[1] - imbalance_v
let start_g = balance_v[2] - imbalance_v
alterparam start_master = $&start_m
alterparam start_slave = $&start_s
alterparam start_gate = $&start_g
reset
save xmaster.a_543_47 xmaster.a_761_289 xslave.a_1108_47 xslave.a_1283_21 xgate.a_476_413 xgate.a_642_307
tran 2p 50n 0 20p
linearize
set below = $curplot
let runs = runs + 2
setplot const
let time_ns = {$above}.time / 1n
let master = abs({$above}.v(xmaster.a_543_47) - {$above}.v(xmaster.a_761_289) - {$below}.v(xmaster.a_543_47) + {$below}.v(xmaster.a_761_289)) / 2
let slave = abs({$above}.v(xslave.a_1108_47) - {$above}.v(xslave.a_1283_21) - {$below}.v(xslave.a_1108_47) + {$below}.v(xslave.a_1283_21)) / 2
let gate = abs({$above}.v(xgate.a_476_413) - {$above}.v(xgate.a_642_307) - {$below}.v(xgate.a_476_413) + {$below}.v(xgate.a_642_307)) / 2
destroy all

* Exponential fit of each latch
* The fit starts at ten times the first difference, past the settling of the faster nodes, and
* ends at 30 mV, where the devices are still near their balance bias. Its two halves must agree
* within 10 % and the span must cover two decades, or no tau is given for that latch.
let fit_top_v = 0.03
let points = length(time_ns)
let tau_master_ns = 0
let tau_slave_ns = 0
let tau_gate_ns = 0
let decades_master = 0
let decades_slave = 0
let decades_gate = 0
let spread_master = 0
let spread_slave = 0
let spread_gate = 0
let exponential_master = 0
let exponential_slave = 0
let exponential_gate = 0
let fit_bottom_v = 0
let fit_middle_v = 0
let spread = 0
let decades = 0
let span = vector(points) * 0
let part = vector(points) * 0
let log_growth = vector(points) * 0
let tau_part = vector(2) * 0
let n = 0
let sum_t = 0
let sum_y = 0
let sum_tt = 0
let sum_ty = 0
let j = 0
foreach latch master slave gate
  let growth = $latch
  let tau_part = vector(2) * 0
  let fit_bottom_v = 10 * growth[0]
  let fit_middle_v = sqrt(fit_bottom_v * fit_top_v)
  let span = (growth gt fit_bottom_v) and (growth lt fit_top_v)
  let log_growth = ln(growth + 1e-30)
  let j = 0
  while j lt 3
    if j eq 0
      let part = span
    end
    if j eq 1
      let part = span and (growth lt fit_middle_v)
    end
    if j eq 2
      let part = span and (growth ge fit_middle_v)
    end
    let n = mean(part) * points
    let sum_t = mean(part * time_ns) * points
    let sum_y = mean(part * log_growth) * points
    let sum_tt = mean(part * time_ns * time_ns) * points
    let sum_ty = mean(part * time_ns * log_growth) * points
    if n gt 10
      if j eq 0
        let tau_{$latch}_ns = (n * sum_tt - sum_t * sum_t) / (n * sum_ty - sum_t * sum_y)
      else
        let tau_part[j - 1] = (n * sum_tt - sum_t * sum_t) / (n * sum_ty - sum_t * sum_y)
      end
    end
    let j = j + 1
  end
  let spread = 0
  if tau_part[0] gt 0 and tau_part[1] gt 0
    let spread = vecmax(tau_part) / vecmin(tau_part)
  end
  let decades = log10(vecmax(span * growth) / fit_bottom_v)
  let spread_{$latch} = spread
  let decades_{$latch} = decades
  if decades ge 2 and spread gt 0 and spread lt 1.1
    let exponential_{$latch} = 1
  else
    let tau_{$latch}_ns = 0
    echo the $latch latch does not grow exponentially over two decades and no tau is given
  end
end
print balance_master_v balance_slave_v balance_gate_v
print tau_master_ns decades_master spread_master exponential_master
print tau_slave_ns decades_slave spread_slave exponential_slave
print tau_gate_ns decades_gate spread_gate exponential_gate

* Synchroniser flop in its clock
alterparam latch_on = 0
alterparam start_master = 0
alterparam start_slave = 0
alterparam start_gate = 0
alterparam chain_on = 1

* Bisection of the data edge
* An early edge is captured and sync0 falls. Down to 1 ps the search takes short runs at reltol
* 1e-5, since those flops decide quickly. It then widens the bracket by 1 ps and goes on at the tight
* tolerance, because the tolerance alone moves the metastable point by about 0.1 ps. It stops at
* 5e-16 s, or where the flop has not decided 12 ns after the clock edge.
let early = 1.9e-9
let late = 2.9e-9
let middle = 0
let coarse = 0
let fine = 0
let finer = 0
let undecided = 0
let widened = 0
while (late - early) gt 5e-16
  if widened eq 0 and (late - early) lt 1e-12
    let early = early - 1e-12
    let late = late + 1e-12
    let widened = 1
  end
  let middle = (early + late) / 2
  let coarse = floor(middle / 1e-12) * 1e-12
  let fine = floor((middle - coarse) / 1e-17) * 1e-17
  let finer = middle - coarse - fine
  alterparam t_coarse = $&coarse
  alterparam t_fine = $&fine
  alterparam t_finer = $&finer
  reset
  save sync0
  if widened eq 0
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
    tran 1p 8.3n 0 20p
  else
    option reltol=1e-7 abstol=1e-15 vntol=1e-10
    tran 1p 14.3n 0 10p
  end
  let runs = runs + 1
  let final_index = length(v(sync0)) - 1
  let settled = v(sync0)[final_index]
  destroy all
  if settled lt low
    let early = middle
  else
    if settled gt high
      let late = middle
    else
      let undecided = 1
      break
    end
  end
end
let search_width_s = late - early

* Clock to Q at offsets before the found point
* Each run also times the rise of the node behind each flop's input inverter from 30 % to 70 % of
* the supply. In window_sync[1] that is sync0's late fall, which is slow.
let offset_s = vector(5) * 0
let offset_s[0] = 1e-10
let offset_s[1] = 1e-13
let k = 2
while k lt 5
  let offset_s[k] = offset_s[k - 1] / sqrt(10)
  let k = k + 1
end
let tcq_ns = vector(5) * 0
let edge_ns = vector(5) * 0
let valid = vector(5) * 0
let when = 0
let open_edge_ns = 0
let k = 0
while k lt 5
  if offset_s[k] ge 10 * search_width_s
    let when = early - offset_s[k]
    let coarse = floor(when / 1e-12) * 1e-12
    let fine = floor((when - coarse) / 1e-17) * 1e-17
    let finer = when - coarse - fine
    alterparam t_coarse = $&coarse
    alterparam t_fine = $&fine
    alterparam t_finer = $&finer
    reset
    save fc_run window_open sync0 xsync0.a_448_47 xsync1.a_448_47
    option reltol=1e-7 abstol=1e-15 vntol=1e-10
    tran 1p 14.3n 0 10p
    let runs = runs + 1
    let final_index = length(v(sync0)) - 1
    let settled = v(sync0)[final_index]
    if settled lt low
      meas tran t_clock when v(fc_run)=$&half rise=2
      meas tran t_q when v(sync0)=$&half fall=last
      meas tran t_lower when v(xsync1.a_448_47)=$&low rise=last
      meas tran t_upper when v(xsync1.a_448_47)=$&high td=$&t_lower rise=1
      let tcq_ns[k] = (t_q - t_clock) / 1n
      let edge_ns[k] = (t_upper - t_lower) / 1n
      let valid[k] = 1
      if k eq 0
        meas tran t_open when v(window_open)=$&half fall=1
        meas tran t_open_lower when v(xsync0.a_448_47)=$&low rise=1
        meas tran t_open_upper when v(xsync0.a_448_47)=$&high rise=1
        let setup_ns = (t_clock - t_open) / 1n
        let open_edge_ns = (t_open_upper - t_open_lower) / 1n
      end
    end
    destroy all
  end
  let k = k + 1
end
let tcq_nominal_ns = tcq_ns[0]
print offset_s tcq_ns edge_ns valid
print runs search_width_s undecided tcq_nominal_ns setup_ns open_edge_ns

* Window of sync0 when window_sync[1] samples it
* Past the last measured point the window is carried on with the slave's tau or the last local
* slope, whichever is longer, since the local slope grows towards the slave's small-signal tau.
let sample_ns = period_ns - setup_ns
let window_s = 0
let slope_ns = 0
let q_edge_ns = 0
let window_extrapolated = 0
let last_valid = -1
let k = 1
while k lt 5
  if valid[k]
    if valid[k - 1] and tcq_ns[k - 1] lt sample_ns and tcq_ns[k] ge sample_ns
      let slope_ns = (tcq_ns[k] - tcq_ns[k - 1]) / ln(offset_s[k - 1] / offset_s[k])
      let window_s = offset_s[k - 1] * exp(-(sample_ns - tcq_ns[k - 1]) / slope_ns)
      let q_edge_ns = edge_ns[k]
    end
    let last_valid = k
  end
  let k = k + 1
end
if window_s eq 0 and last_valid gt 1 and tcq_ns[last_valid] lt sample_ns
  let slope_ns = (tcq_ns[last_valid] - tcq_ns[last_valid - 1]) / ln(offset_s[last_valid - 1] / offset_s[last_valid])
  if tau_slave_ns gt slope_ns
    let slope_ns = tau_slave_ns
  end
  let window_s = offset_s[last_valid] * exp(-(sample_ns - tcq_ns[last_valid]) / slope_ns)
  let q_edge_ns = edge_ns[last_valid]
  let window_extrapolated = 1
end

* Chain of window_sync[0], window_sync[1] and the window gate's latch
* A closing edge fails when window_sync[1] is still unresolved as the gate's latch closes. That
* takes an offset within the window of sync0, on either side, whose late output then lands within
* the window of window_sync[1], on either side. The second window is widened by the ratio of the
* input edges inside the two flops, and the gate's latch is taken to close at the same point of
* the period as window_sync[1].
if window_s gt 0 and exponential_slave
  let slew_ratio = q_edge_ns / open_edge_ns
  if slew_ratio lt 1
    let slew_ratio = 1
  end
  let second_window_s = window_s * slew_ratio
  let chain_window_s = 2 * window_s * 2 * second_window_s / (slope_ns * 1n)
  let t0_s = window_s * exp(sample_ns / slope_ns)
  let mtbf_s = 1 / (chain_window_s * fc_hz * data_hz)
  let mtbf_hours = mtbf_s / 3600
  print sample_ns window_s slope_ns window_extrapolated t0_s q_edge_ns slew_ratio
  print chain_window_s data_hz mtbf_s mtbf_hours
else
  echo no window of sync0 at the sampling time of window_sync[1] and no MTBF is given
end
.endc
.end
