Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner and recomputing its budgets. Each fault below has a failing case, a fix and the test or run that
covers it. A second reading of the plan added R18, and R19 records a change to the plan made while
building the logic. Status says what has been run so far; a test that
belongs to a part not yet built is named as such and is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - VINP at 0 V at ss_cold. During reset the ramp sits a few mV above VINP, so the VINP comparator is
       already high at release and an edge-triggered pulse former never sets. Only the VINM edge arrives
       and the word reads full scale with the wrong sign.
     - blocker
     - eadc_pulse sets on the comparator's level once ramp_rst is low.
     - benches/pulse_release.sp (comparator high through release). convert cases VINP at 0 V and 5 mV,
       VINM at 0 V, every corner.
       Run: pulse_release at tt, ss_cold, ff_hot (Q sets 0.13 to 0.28 ns after release). convert cases met at all three corners.
   * - R2
     - +20 mV at tt. The three-state detector resets to idle 0.5 ns after the second edge, so its end
       state reads as "no edge" and the offset search sees one constant sign.
     - serious
     - The lead is latched while it happens. UP alone sets "VINM first", DN alone "VINP first", the reset
       pulse "both". All clear in the reset window.
     - tb/eadc_ctrl_tb.sv (edges 20 ns either way, 0 and 0.1 ns apart, one edge, no edge). The convert
       bench checks every sign word.
       Run: tb/eadc_ctrl_tb.sv, 470 checks passed. convert: no sign error at the three corners.
   * - R3
     - FS high cut to 700 ns at +40 mV. The VINP edge comes after FS falls and MAG is read while the
       counter still counts, so any code can appear under a valid sign.
     - serious
     - The window and the FC gate close at FS falling. MAG and SIGN load at the next FREF falling edge.
       One edge with a count below 31 reads 00.
     - tb/eadc_ctrl_tb.sv sweeps the FS high half. One short FS high half in the convert series.
       Run: testbench FS sweep passed. convert short FS case met at the three corners.
   * - R4
     - CI time. A conversion of the whole circuit with FC free-running costs 30 to 90 s, so 30 trim runs
       with transistor logic come to 300 to 1200 core-minutes.
     - blocker
     - FC runs inside the macro in the high half only. Trim and convert run the core with eadc_ctrl in
       d_cosim. Supply runs one conversion per magnitude code.
     - Every converting bench prints cpu_s_per_conversion. CI logs its wall time.
       Run: cpu_s_per_conversion printed by trim, convert and supply (README).
   * - R5
     - Supply current. Free-running synchroniser and window gate with a flow's clock buffer draw about
       22 uA at 200 MHz, and a bench on the bare netlist reads low.
     - serious
     - FC gate opened by FS. Comparators at most 6 uA each. The supply bench moves to the routed netlist
       once the flow exists.
     - supply.idd_ua at tt with C-extracted kit cells. The routed netlist belongs to the flow, not built
       yet.
       Run: supply.idd_ua at tt (README). The routed netlist is not built yet.
   * - R6
     - LSB at ss_cold with cap high. The MIM unit moves +13.4 % and the node's other 0.2 pF stays, so
       GTRIM = 15 could not reach 0.5 V/us.
     - serious
     - About 1.8 pF of MIM so that the whole node is 2.0 pF at tt. Gain range 0.80 to 1.25 in 3 % steps.
     - convert.lsb_mv at ss_cold and ff_hot. benches/ramps.sp prints the GTRIM each corner needs.
       Run: convert.lsb_mv 4.83 at ss_cold and 4.90 at ff_hot, met. ramps deck GTRIM 2.6 to 10.6.
   * - R7
     - DNL by construction. Counting from the window's opening makes the +0 code 0.5 LSB wide at some FC
       phases and puts every transition 1.25 mV low.
     - serious
     - The count threshold is shifted by half an FC period, taken on the FC falling edge.
     - model.dnl_lsb with the +/-0 widths. The model bench is not built yet.
       Not built: the model bench. See R19.
   * - R8
     - OTRIM is two's complement. With every bit steering the same way, codes 0 and -1 lie 126 units apart
       and half the samples trim badly.
     - serious
     - Bit 5 steers the opposite way, so the side difference is 2 code + 1 units. Step at least 0.33 mV.
     - benches/comp_otrim.sp prints the largest step and any non-monotonic step. trim.offset_trimmed_mv.
       Run: comp_otrim, no non-monotonic step at any corner. The step is 0.18 to 0.41 mV against 0.33 to 0.4 (pending).
   * - R9
     - Trim precision. Bisection on "fraction at least one half" can stop a whole gain step off, and a
       later gain move shifts the offset again.
     - serious
     - Keep the gain code whose fraction is nearer one half, then search the offset again. A code stuck
       at an end of its range fails the trim.
     - tests/test_trim.py on a behavioural converter. The trim bench prints both codes, the conversions
       used and the code-15 fraction.
       Run: tests/test_trim.py passed. The trim bench prints both codes; see R19 for the fraction.
   * - R10
     - The LSB ignored that only the VINP ramp moves and that comparator delay changes with input level,
       and the offset had no sign convention.
     - minor
     - LSB is 10 ns times dV over d(dT) between about -70 and +70 mV. Offset is -dT(0) over d(dT)/dVINP.
       Test inputs at code centres.
     - tests/test_measure.py (known ramps, both orders, swapped signs, factor of 2).
       Run: tests/test_measure.py passed.
   * - R11
     - Comparator headroom at ss_cold. A pfet_01v8 pair with its well at VDD leaves the tail 0.05 to
       0.22 V at VINP = 0.38 V, so the VINP comparator slows with VINP and bends the top codes.
     - serious
     - Input pair in its own n-well tied to the common source, wide and short, tail with its own bias.
     - benches/comp_headroom.sp at ss_cold (tail current and delay from 0.2 to 0.5 V). convert at ss_cold.
       Run: comp_headroom at ss_cold, tail current down 1.6 % at 0.38 V. convert at ss_cold met.
   * - R12
     - RST_N released inside a high half with a free-running divider: the VINM edge is missed and the
       first word is wrong under a valid DV.
     - serious
     - RST_N holds FS low and ramp_rst high and is released in step with FREF. ramp_rst, DV and the clear
       are flop outputs.
     - tb/eadc_ctrl_tb.sv releases RST_N in each quarter of FS and checks the first word.
       Run: testbench release in each quarter of FS passed.
   * - R13
     - Synchroniser at ss_cold. A dfrtp_1 resolves with tau near 0.3 ns, so two stages at 200 MHz give an
       MTBF of hours.
     - minor
     - Three synchroniser flops. The latency is the same on both window edges.
     - A resolution-time deck of the flop at ss_cold is not built yet.
       Not built (pending). The logic's first stage is a falling-edge flop, so resolution time is 2 FC periods.
   * - R14
     - Trim step over temperature. With the pair in weak inversion and every current a copy of IREF, the
       step scales with absolute temperature, so a large trim drifts past the held budget.
     - serious
     - DAC current tracks the first-stage transconductance, or the untrimmed offset stays small.
     - benches/comp_otrim.sp at -40, 27 and 85 C. trim.offset_held_mv at ss_cold and ff_hot.
       Run: comp_otrim at -40 and 85 C, step 0.272 to 0.279 mV. held offset over the samples is pending with the trim.
   * - R15
     - Measured run cost. One conversion of about 850 transistors takes about 150 s with FC running and
       14 s with FC at DC, and each ngspice start loads models for seconds.
     - blocker
     - Only the supply bench runs the logic as transistors, in four processes. A trim is one ngspice
       session, driven through the shared library, with FC as a digital clock.
     - cpu_s_per_conversion of every converting bench.
       Run: supply in eight processes, convert and trim in one session each (README).
   * - R16
     - Logic current read low. The kit's cell netlists carry no junction areas, so a flop's clock cycle
       costs 17 fJ instead of 43 fJ, and the stock flow put eight buffers on FC.
     - serious
     - The supply bench simulates the kit cells C-extracted. The flow holds FC's tree to one buffer level.
     - supply.idd_ua with parasitics = "c" on every kit cell. The flow is not built yet.
       Run: supply with parasitics = "c" on every kit cell. The flow is not built yet.
   * - R17
     - Offset against ramp loading. An lvt pair big enough for a 1.3 mV pair line slows the ramp beyond
       the gain trim.
     - serious
     - Pair line 2.2 mV, standard pfet_01v8 in a source-tied well at 100 to 140 um2, MIM sized for the
       whole node.
     - benches/comp_delay.sp prints the ramp load. convert.lsb_mv and last_edge_ns at ss_cold.
       trim.offset_untrimmed_mv over the samples.
       Run: comp_delay ramp load 158 fF at tt. The untrimmed offset is about 11 mV sigma, over the 2.3 mV budget (pending).
   * - R18
     - An over-range conversion (VINP at 0.55 V) leaves the detector's UP flop set, because only the VINM
       edge arrives. After the clear UP alone sets "VINM first", and every later conversion below VINM
       reads the wrong sign.
     - serious
     - The clear resets the detector's UP and DN flops together with the sign latches.
     - tb/eadc_ctrl_tb.sv and the convert series follow VINP = 0.55 V directly with two inputs below
       VINM.
       Run: testbench and convert series at the three corners, met.
   * - R19
     - The plan's clear must end 2 ns before the ramp release, but both move on the same FREF edge, so
       the logic releases the ramps on the first falling FC edge after FS rises. The ramp start is then
       locked to FC, so every conversion sees the same FC phase at its window edges. Stepping the FC
       phase no longer averages the counter's quantisation, the gain search reads a code-15 fraction of
       only 0 or 1, and the widths of the +0 and -0 codes depend on the phase of the VINM edge.
     - serious
     - None yet. A release that keeps the clear's lead without locking the ramp start to FC is needed.
     - Open, on the pending list. The trim bench prints code15_fraction (1 at tt and ss_cold). The model
       bench, not built yet, is to measure the +/-0 code widths.
