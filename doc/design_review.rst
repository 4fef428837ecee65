Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner and recomputing its budgets. Each fault below has a failing case, a fix and the test or run that
covers it. A second reading of the plan added R18, and R19 records a change to the plan made while
building the logic. The first transistor cut was then reviewed in the same way (R20 to R28), its
changed plan once more (R29 to R33), and R34 came from a measurement of that cut. Status says what
has been run so far; a test that belongs to a part not yet built is named as such and is on the
pending list.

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
     - supply.idd_ua at tt with C-extracted kit cells on the flow's routed netlist.
       Run: 34.95 uA at tt on the routed logic with its wire capacitance (14.43 uA held in reset), 3.7 %
       above the netlist before place and route (CI run at 46c3774), met.
   * - R6
     - LSB at ss_cold with cap high. The MIM unit moves +13.4 % and the node's other 0.2 pF stays, so
       GTRIM = 15 could not reach 0.5 V/us.
     - serious
     - About 1.8 pF of MIM so that the whole node is 2.0 pF at tt. Gain range 0.80 to 1.25 in 3 % steps.
     - convert.lsb_mv at ss_cold and ff_hot. benches/ramps.sp prints the GTRIM each corner needs.
       Run: ramps deck on the extracted core with the real comparators, needed GTRIM 4.3 (ff_hot) to
       10.1 (ss_cold) with 14.75 um units, and 2.5 to 11.9 at the passive-against-transistor crossings,
       which the 14.82 um units centre. LSB: see R24.
   * - R7
     - DNL by construction. Counting from the window's opening makes the +0 code 0.5 LSB wide at some FC
       phases and puts every transition 1.25 mV low.
     - serious
     - The count threshold is shifted by half an FC period, taken on the FC falling edge.
     - model.dnl_lsb with the +/-0 widths.
       Run: DNL 0.219, 0.237 and 0.215 LSB at tt, ss_cold and ff_hot over eight FC phases, with the +0 and
       -0 codes 0.76 to 1.23 LSB wide and every other code within 0.025 LSB (CI run at 46c3774), met.
   * - R8
     - OTRIM is two's complement. With every bit steering the same way, codes 0 and -1 lie 126 units apart
       and half the samples trim badly.
     - serious
     - Bit 5 steers the opposite way, so the side difference is 2 code + 1 units. Step at least 0.33 mV.
     - benches/comp_otrim.sp prints the largest step and any non-monotonic step. trim.offset_trimmed_mv.
       Run: comp_otrim at the three corners at -40 and 85 C, no non-monotonic step, largest step 0.26
       to 0.361 mV (rows comp_trim_step and comp_trim_monotonic, with a planted fault on the latter, caught).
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
       Run: comp_headroom at ss_cold, comparator current down 1.8 % at 0.38 V and 8.7 % at 0.5 V, delay
       47.8, 48.6 and 53.7 ns at 0.2, 0.38 and 0.5 V.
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
     - serious
     - Three synchroniser flops. The latency is the same on both window edges. The measured kit latches
       were ten times slower than the plan assumed (below), so the two rising-edge stages became eadc_sync,
       a hand-written cell of lvt latches beside the logic.
     - The kit flops first, on C-extracted cells: at ss_cold tau was 2.63 ns in the master latch, 3.56 ns
       in the slave and 2.26 ns in the window gate's latch, against a 5 ns FC period, and the closing
       edge's MTBF was 7.0e3 s (1.9 hours). eadc/sync_bench.py then measures eadc_sync with the kit cells
       around it and gives both window edges an MTBF, with project rows of at least 1e10 s at ss_cold.
       Run: `signoff sim signoff/eadc.toml sync_resolution --corner ss_cold,tt`. At ss_cold eadc_sync's
       latches have a tau of 65.7 and 66.8 ps and the MTBF is 9.6e45 s (closing) and 3.1e45 s (opening).
   * - R14
     - Trim step over temperature. With the pair in weak inversion and every current a copy of IREF, the
       step scales with absolute temperature, so a large trim drifts past the held budget.
     - serious
     - DAC current tracks the first-stage transconductance, or the untrimmed offset stays small.
     - benches/comp_otrim.sp at -40, 27 and 85 C. trim.offset_held_mv at ss_cold and ff_hot.
       Run: comp_otrim, mean step 0.244 mV at ss -40 C to 0.344 mV at ff 85 C. The untrimmed offset is
       small (R20), so the largest trim of the run is a few mV. Held offset: see R20.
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
     - supply.idd_ua with parasitics = "c" on every kit cell. The flow holds FC's tree to one level.
       Run: supply with parasitics = "c" on every kit cell of the routed logic. The flow builds a tree on
       FREF only, FC drives the two clock gates and their sinks with no buffer, met.
   * - R17
     - Offset against ramp loading. An lvt pair big enough for a 1.3 mV pair line slows the ramp beyond
       the gain trim.
     - serious
     - Pair line 2.2 mV, standard pfet_01v8 in a source-tied well at 100 to 140 um2, MIM sized for the
       whole node.
     - benches/comp_delay.sp prints the ramp load. convert.lsb_mv and last_edge_ns at ss_cold.
       trim.offset_untrimmed_mv over the samples.
       Run: comp_delay ramp load below the crossing 66 fF at tt (37 at ss_cold, 185 at ff_hot), 134 fF
       through it. The pair is 120/1 in its own well; offset in R20.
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
     - Superseded by R25: ramp_rst is a flop on FREF and the core delays its release by kit cells.
     - The trim bench prints the code-15 fraction of every code it weighs (quarter steps between 0 and 1
       over the samples). The model bench gives the +/-0 code widths (R7).

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R20
     - Untrimmed offset of about 11 mV sigma. The diode-loaded first stage had no voltage gain, so
       every later mirror stood at the input (5.0 mV a comparator by hand), and half the samples
       stuck OTRIM at an end of its range.
     - blocker
     - Single-mirror first stage with lvt drain cascodes, every device group in the offset budget.
     - comp_pair over 30 samples, comp_share, trim over 10 samples at every corner.
       Run: comp_pair 1.30 mV sigma of edge offset between two comparators (DC 1.28 mV), comp_share
       0.92 mV a comparator, trim.offset_untrimmed_mv sigma 1.32 mV at tt, 1.36 mV at ss_cold, 1.31 mV at ff_hot (CI run).
   * - R21
     - The two comparators' bias chains were built from unlike devices, so the tails differed by 9 %
       and the delays by 2.5 ns.
     - serious
     - One PBIAS diode in eadc_mirror for both comparators, every ratio from repeated units.
     - comp_pair prints the delay difference of two comparators over 30 samples.
       Run: 2.60 ns sigma, the same as the edge difference, so the DC trip points carry it.
   * - R22
     - OTRIM step uneven (width-dependent threshold) and its range read from absolute trip points.
     - serious
     - Every bit and the reference from 1/4 units, step and range quoted against code 0.
     - comp_otrim at three corners and at -40 and 85 C.
       Run: largest step 0.26 to 0.361 mV, range at least -7.73 to +7.44 mV, monotonic (CI run).
   * - R23
     - Ramp node sized for an average comparator load, so the needed GTRIM at ff_hot fell to 1.9.
     - serious
     - MIM sized for the load below the crossing and the drawn wiring, the ramp deck loaded by real
       comparators.
     - ramps deck, row gain_code_margin (at least 2.5).
       Run: needed GTRIM 4.55 (ff_hot), 6.99 (tt) and 10.52 (ss_cold) on the extracted core, 2.7 to 12.2
       at the crossings. The trim at 27 C picks GTRIM 2 at the ff process, 6 at tt, 9 to 10 at ss.
   * - R24
     - LSB biased low (4.80 mV at tt), because the code-15 fraction was only 0 or 1 with the ramp
       start locked to FC, and ties went to the lower code.
     - serious
     - Ramp start free of FC, four FC phases a code with the mean magnitude as a guide, ties settled
       toward the guide.
     - convert.lsb_mv at every corner.
       Run: 5.00 mV at tt, 4.90 mV at ss_cold, 4.83 mV at ff_hot (CI run at f956399, convert), met.
   * - R25
     - Ramp release on an FC edge (R19).
     - serious
     - ramp_rst is a flop on FREF, and eadc_core delays its release through eadc_release (one RC
       between two kit inverters) and ORs it with the undelayed signal.
     - release deck, row release_margin (at least 2 ns).
       Run: margin 2.76 ns at ff_hot, 3.70 ns at tt, 5.67 ns at ss_cold; release delay 3.4, 4.6 and
       7.3 ns (CI run at f956399, kit cells C-extracted), met.
   * - R26
     - Supply bench tolerances (bypass=1 and reltol 1e-3) moved a comparator's delay by 15 ns, the
       size of the two wrong codes.
     - serious
     - No bypass. reltol 1e-3 only with a recorded comparison at signoff's options.
     - supply_check (two conversions each way), supply at tt.
       Run: supply_check gives the same words, 0.45 % from FC free-running and 0.62 % from signoff's options
       with FC also held in the first 400 ns of each high half; supply at tt reads all 16 codes right,
       33.7 uA (CI run at f956399), met.
   * - R27
     - Last edge at 877 ns against 900 ns.
     - serious
     - R20, R24 and R25.
     - convert.last_edge_ns at every corner and the +80 mV edge of every trim sample.
       Run: 843.3 ns at tt, 852.3 ns at ss_cold, 896.8 ns at ff_hot (CI run at f956399, convert), met with
       little room at ff_hot. Trim samples 830 to 856 ns at tt and ss_cold, 891 to 905 ns at ff_hot: one
       sample of 10 is 4.7 ns past 900 ns, open (design notes).
   * - R28
     - CI cost of 292 CPU-minutes.
     - serious
     - At most 24 conversions in the trim, KLU, merged parallel fingers in the extracted core, and the
       supply bench's levers with their comparison.
     - CI prints each bench's CPU-minutes.
       Run: 166 CPU-minutes from bash `times` (27.2 minutes on 8 cores, CI run at f956399), met, after
       the release delay became one RC, the first whole conversion after reset was measured and the
       supply bench held FC in the first 400 ns of each high half.
   * - R29
     - The plan's CI budget was short by about 110 CPU-minutes.
     - serious
     - Run-time table recast from measured figures.
     - As R28.
   * - R30
     - Gain trim precision of about 2.7 %, not 1.5 %.
     - minor
     - Target 2.7 %, four phases and a guide.
     - convert.lsb_mv and trim fractions. Run: see R24.
   * - R31
     - The release delay would also delay ramp_rst's rise at FS falling, so a late VINP edge could be
       latched after the FC gate closed.
     - minor
     - The core sees the OR of ramp_rst and its delayed copy.
     - release deck (assert_ns) and the short-FS case of convert.
       Run: the reset reaches the core 0.37 to 0.89 ns after the logic asserts it; short-FS case in
       every convert run.
   * - R32
     - The MIM was left out of the offset budget, and a search that stops at the first code of the
       equal band leaves 0.5 mV.
     - minor
     - MIM line added, the search settles in the middle of the SIGN 11 band.
     - trim.offset_trimmed_mv over the samples.
       Run: worst of 10 samples 0.273 mV at tt, 0.299 mV at ss_cold, 0.310 mV at ff_hot; held at the corner
       1.24 mV at ss_cold and 1.19 mV at ff_hot (CI run at f956399), met.
   * - R33
     - After reset the first DV flagged the cleared word.
     - minor
     - DV stays low until the first whole conversion has been registered.
     - logic bench (tb/eadc_ctrl_tb.sv around rtl/eadc_model.sv), first DV after power-up and after a
       reset inside a conversion.
       Run: `signoff sim signoff/eadc.toml logic --corner tt`, 477 checks, 0 failures, met.
   * - R34
     - Dynamic offset: 9.16 mV sigma of the first cut's converter, about 5.6 mV of it from delay
       mismatch of a slow second stage.
     - blocker
     - The comparator deck measures the edge-time offset of a pair with mismatch beside the DC trip
       point; a first stage with gain.
     - comp_pair over 30 samples, trim.offset_untrimmed_mv.
       Run: edge offset 1.30 mV sigma against DC 1.28 mV, so the delay adds almost nothing.
