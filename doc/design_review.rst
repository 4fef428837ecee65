Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner and recomputing its budgets. Each fault below has a failing case, a fix and the test or run that
covers it. A second reading of the plan added R18, and R19 records a change to the plan made while
building the logic. The first transistor cut was then reviewed in the same way (R20 to R28), its
changed plan once more (R29 to R33), and R34 came from a measurement of that cut. The complete
design was reviewed once every row was met (R35 to R49), and the plan of the second phase after it
(R50 to R56). Status says what has been run so far; a test that belongs to a part not yet built is
named as such and is on the pending list.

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
       Run: 32.76 uA at tt on the routed logic with its wire capacitance and eadc_sync (14.43 uA held
       in reset, CI run at bd3f253), met.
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
       Run: DNL 0.222, 0.231 and 0.249 LSB at tt, ss_cold and ff_hot over eight FC phases, with the +0 and
       -0 codes 0.75 to 1.23 LSB wide (CI run at bd3f253), met.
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
       Run: after the load repair of R35, comp_pair 1.40 mV sigma of edge offset between two comparators
       at tt (DC 1.39 mV) and comp_share 0.98 mV a comparator (both outside CI), trim.offset_untrimmed_mv
       sigma 1.61 mV at tt, 1.60 mV at ss_cold, 1.63 mV at ff_hot (CI run at bd3f253).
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
       Run: needed GTRIM 3.72 (ff_hot), 7.45 (tt) and 11.25 (ss_cold) on the extracted core (CI run at
       bd3f253), and 3.38 to 11.53 at the crossings (`signoff sim signoff/blocks/eadc.toml ramps`, outside
       CI). The trim condition is R39.
   * - R24
     - LSB biased low (4.80 mV at tt), because the code-15 fraction was only 0 or 1 with the ramp
       start locked to FC, and ties went to the lower code.
     - serious
     - Ramp start free of FC, four FC phases a code with the mean magnitude as a guide, ties settled
       toward the guide.
     - convert.lsb_mv at every corner.
       Run: 4.93 mV at tt, 4.93 mV at ss_cold, 4.88 mV at ff_hot (CI run at bd3f253, convert), met.
   * - R25
     - Ramp release on an FC edge (R19).
     - serious
     - ramp_rst is a flop on FREF, and eadc_core delays its release through eadc_release (one RC
       between two kit inverters) and ORs it with the undelayed signal.
     - release deck, row release_margin (at least 2 ns).
       Run: margin 2.76 ns at ff_hot, 3.70 ns at tt, 5.67 ns at ss_cold, release delay 3.4, 4.6 and
       7.3 ns (CI run at bd3f253, kit cells C-extracted), met.
   * - R26
     - Supply bench tolerances (bypass=1 and reltol 1e-3) moved a comparator's delay by 15 ns, the
       size of the two wrong codes.
     - serious
     - No bypass. reltol 1e-3 only with a recorded comparison at signoff's options.
     - supply_check (two conversions each way), supply at tt.
       Run: supply_check gives the same words, 0.45 % from FC free-running and 0.62 % from signoff's options
       with FC also held in the first 400 ns of each high half. Supply at tt reads all 16 codes right
       (CI run at bd3f253), met.
   * - R27
     - Last edge at 877 ns against 900 ns.
     - serious
     - R20, R24 and R25.
     - convert.last_edge_ns at every corner and the +80 mV edge of every trim sample.
       Run: 855.8 ns at tt, 851.6 ns at ss_cold, 869.9 ns at ff_hot (CI run at bd3f253, convert). Trim
       samples 834.9 to 873.5 ns after the load repair of R35, met.
   * - R28
     - CI cost of 292 CPU-minutes.
     - serious
     - At most 24 conversions in the trim, KLU, merged parallel fingers in the extracted core, and the
       supply bench's levers with their comparison.
     - CI prints each bench's CPU-minutes.
       Run: 227.9 CPU-minutes from bash `times` (44 minutes on 8 cores shared with another run, CI run
       at bd3f253), about 14 % over the 200 that CI is held to. Open (R54).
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
       Run: worst of 10 samples 0.378 mV at tt, 0.314 mV at ss_cold, 0.349 mV at ff_hot, held at the corner
       0.72 mV at ss_cold and 0.71 mV at ff_hot (CI run at bd3f253), met.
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

Review of the complete design
-----------------------------

The complete design was read as netlists, waveforms, logic, trim procedure, code and documents, with
block decks run at the worst corners and the trim bench on 20 mismatch samples of another seed.
Items marked "later step" belong to the drawing of the remaining analog blocks, the macro and the
new modes, and are on the pending list until those are built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R35
     - Ramp load of 185 fF below the crossing at ff_hot (66 fF at tt). The NMOS load diode sat at
       0.77 V, so the ramp-side lvt cascode had 83 mV and was in triode and the ramp-side pair device
       had 22 mV of Vsd, with its channel charge riding on the ramp. One trim sample's +80 mV edge
       landed at 904.7 ns at ff_hot. The earlier design note blamed the tail current, wrongly.
     - serious
     - The load is two 4/6 fingers (0.66 V at ff_hot with RAMP at 0 V) and the lvt cascodes sit in
       the tail's VDD well, whose body effect gives them room above the load, so the pair keeps
       0.10 V of Vsd. The ramp-side cascode itself is still in triode there (66 mV against a Vdsat of
       223 mV): an lvt load or a shorter one saturates it but misses the 1.0 mV offset budget of one
       comparator or the 60 ns delay (design notes). The MIM units went to 14.94 um for the lighter load.
     - comp_delay prints ramp_load_below_ff, project row comp_ramp_load (at most 80 fF at every
       corner), and project row trim_last_edge on the +80 mV edge of every trim sample (at most
       880 ns at every corner).
       Run: CI run at bd3f253. Ramp load below the crossing 57.4, 46.7 and 69.8 fF at tt, ss_cold and
       ff_hot, comparator delay 56.7, 54.2 and 57.9 ns. One comparator's offset is 0.98 mV sigma at tt
       (`signoff sim signoff/eadc.toml comp_share --corner tt`, outside CI). The +80 mV edges of the trim samples lie between 834.9 and 873.5 ns. Rows met,
       with the ramp-side cascode still in triode at RAMP = 0 at ff_hot (open in the design notes).
   * - R36
     - The offset rows say "extracted core", but the comparators, whose pair, load and DAC set the
       offset, are schematics with estimated wire loads.
     - serious
     - Later step: the comparators, pulse formers, release and synchroniser drawn, extracted and put
       back into every bench, each with its own analog configuration.
     - DRC, LVS and a row for each drawn block, the offset rows on the extracted comparators. Not
       built yet (pending list).
   * - R37
     - Above its crossing at ss_cold the comparator's tail fell from 4.41 to 3.50 uA (tail node at
       1.55 V with VDD at 1.62 V), so a tripped comparator loaded its ramp differently for the rest of
       the conversion.
     - minor
     - A small lvt clamp from load_input into the load diode carries the VIN side's current past the
       crossing, so the tail holds.
     - comp_delay prints the tail current before and after the crossing, project row comp_tail_ratio
       (at least 0.9 at every corner).
       Run: CI run at bd3f253. Tail after over before the crossing 0.995, 0.967 and 0.996 at tt,
       ss_cold and ff_hot. Met.
   * - R38
     - Window synchroniser MTBF of about 7e3 s at ss_cold. The kit's flops regenerate with tau of 2.6
       and 3.6 ns there, because their hvt PMOS devices sit near threshold at 1.62 V and -40 C.
     - serious
     - eadc_sync, a flop pair of our own beside the logic, whose latches are lvt devices at least
       size (tau about 66 ps at ss_cold). The opening flop stays in eadc_ctrl.
     - sync_resolution at ss_cold as a project row, MTBF at least 1e10 s for the closing and the
       opening edge. Project row supply_current_typical (at most 37 uA at tt).
       Run: CI run at bd3f253. MTBF 9.6e45 s (closing) and 3.1e45 s (opening) at ss_cold, eadc_sync's
       latches with tau of 65.7 and 66.8 ps. Supply 32.76 uA at tt. Met.
   * - R39
     - The gain code's margin was judged at each corner's own supply and temperature, but the trim
       runs at 27 C and 1.8 V, where the ff process picked GTRIM 2 in every sample.
     - serious
     - The ramp deck finds the code that the gain trim aims at (+75 mV at 150 ns of time difference)
       at 27 C and 1.8 V. The comparator's lighter load and MIM units of 14.94 um (from 14.82) move the
       ff process's code from 2.26 to 2.71.
     - Project row gain_code_margin_trim (at least 2.5 codes from either end) for each process at
       the trim condition, beside gain_code_margin.
       Run: CI run at bd3f253. Needed GTRIM at 27 C and 1.8 V 6.53 (tt process), 10.59 (ss) and 2.71
       (ff), so the worst margin is 2.71. At the corners' own conditions 7.45, 11.25 and 3.72. Met.
       The trim picks GTRIM 6 to 7, 10 and 2 to 3.
   * - R40
     - The 24-conversion budget of the trim was stated but not enforced. The model trim used 28 in
       one sample and exactly 24 in six of ten.
     - serious
     - The procedure counts its conversions against a budget of 24 and fails before starting a 25th.
       The guide takes two conversions (four only while it is more than 2.5 codes uncertain), the gain
       search keeps the first code that reads both +15 and a lower magnitude, and the second offset
       search walks from its first result one code at a time. The model had always run the trim at a
       single FC phase (d_osc takes its phase in degrees), which caused most of the model's long trims.
     - trim_conversions over the trim bench's samples, the model trim's record (doc/model_trim.md).
       Run: CI run at bd3f253, trim_conversions 15 to 21, 16 to 21 and 14 to 20 at tt, ss_cold and
       ff_hot. The model trim's 10 samples are in doc/model_trim.md. Met.
   * - R41
     - Measurement tests that could not fail for a swapped order: a palindromic bit word, no test of
       value_at, transfer.worst always given its larger value last, and session pause handling that
       could be removed with every test still passing.
     - minor
     - Non-palindromic words, known answers of value_at between and outside the samples, worst
       with the larger value first and last, a pause test.
     - pytest.
       Run: tests/test_measure.py, test_transfer.py and test_session.py, with "1101" and "1011", value_at
       between, at and outside the samples, both orders of worst, and three pause tests, two of which
       failed with the pause handling taken out of eadc/session.py in a scratch copy. Met.
   * - R42
     - IREF had no stated accuracy, and a missing IREF or a stopped FC gave words that look like
       small errors.
     - minor
     - The datasheet states the IREF accuracy that the LSB row allows after trim and what a missing
       IREF and a stopped FC read.
     - The reference and fc_stopped benches (convert series at IREF 0.95 and 1.05 uA with the codes
       held, IREF missing, FC at 1 kHz).
       Run: at commit 8adc986, IREF may move by -2.7 % to +6.5 % after trim (the datasheet's IREF
       and FC section). A missing IREF reads SIGN 00 at tt and ss_cold but SIGN 11 with MAG 0 at
       ff_hot, the word of zero error, and a stopped FC reads the right sign with MAG 0, so both
       are stated as faults to monitor outside the macro. The ff_hot word is open in the design notes.
   * - R43
     - The offset search read each code once. With 1 mV rms of noise at the sign the behavioural
       converter's worst trimmed offset reached 2.18 mV and no error was raised.
     - minor
     - The final OTRIM code is read twice, and a third time only when the two disagree, inside the
       budget.
     - pytest with seeded noise of 0.2, 0.5 and 1 mV rms, the worst trimmed offset listed.
       Run: pytest over 1000 seeded parts a case. Worst trimmed offset 0.852 mV at 0.2 mV rms,
       1.754 mV at 0.5 mV rms and 2.572 mV at 1 mV rms, with 18, 50 and 77 parts failing their trim
       on the budget. The 1 mV case misses the 2 mV limit and stays in as an expected failure, so
       the noisy reading is met at 0.5 mV rms and open at 1 mV rms.
   * - R44
     - The documents disagreed with each other and with the runs (three untrimmed sigmas, a README
       that claimed every fault caught while naming a run that missed one, a stale note on the
       release).
     - minor
     - Figures quoted from one named CI run on the final commit, each once.
     - Read when this table was last updated.
       Run: README, datasheet and this table quote the CI run at bd3f253.
   * - R45
     - No macro: no GDS of the whole design, no LEF, no timing view of the digital pins, no LVS of
       the logic.
     - serious
     - Later step: assembly script, Magic extraction, Netgen LVS, LEF and pin timing.
     - An analog configuration of the whole macro. Not built yet.
   * - R46
     - The netlist converters parse Verilog by hand, where the flow's CDL gives the same instances in
       kit pin order.
     - minor
     - Later step: the flow's CDL with a short wrapper and a small SPEF reader.
     - The supply bench's current unchanged within 0.5 %. Not done yet.
   * - R47
     - eadc/tester.py holds three jobs and is imported by 11 of 25 modules, an IREF hold is copied in
       two deck writers, and eadc/ is one flat folder.
     - minor
     - Later step: one job a module, one home for each fact, folders that show the kinds.
     - farm-studio look and duplicates. Not done yet.
   * - R48
     - make test runs the whole OpenROAD flow first (about 3 minutes).
     - minor
     - Later step: tests that need the flow's output take a small committed case.
     - make test from a clean clone. Not done yet.
   * - R49
     - Style of the comments and documents.
     - minor
     - Later step, file by file as each is touched.
     - Read at review. Not done yet.

The second-phase plan, reviewed
-------------------------------

The plan of the second phase was worked by hand from the netlists and the kit's model and Liberty
files, with no simulation. Every item belongs to a later step except R53, which the trim repair
carries.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R50
     - Wide-range copies steered to VSS in the fine range draw 1.25 uA each in both ranges, so the
       supply reaches about 40.5 uA.
     - serious
     - Later step: copies switched off at their cascodes or drains in the fine range, never at the
       shared gate line. Fine-range supply at most 37 uA after this step (project row
       supply_current_typical).
     - supply at tt in the fine range, a range change every conversion. Not built yet.
   * - R51
     - Power-down would draw about 5.6 uA against 0.1 uA: the IREF pin is the mirror's gate line, the
       FC clock gate still toggles and FREF still clocks 13 flops.
     - serious
     - Later step: a series switch between the pin and an internal gate line, static gates at the FC
       and FREF pins ahead of every buffer.
     - Power-down current at tt and ff_hot. Not built yet.
   * - R52
     - Wake-up in 50 us is out of reach: about 53 pF of gate on the mirror's gate line settles to 2 %
       in about 48 us from 1 uA, 78 us with the wide-range copies.
     - serious
     - Later step: wake-up at most 100 us with DV held low for a count set from the slowest corner.
     - Wake-up transient at each corner. Not built yet.
   * - R53
     - An enforced 24-conversion budget and a majority of three reads collide.
     - serious
     - A shorter sequence, the final code read twice and a third time only on disagreement, the
       budget kept at 24.
     - As R40.
   * - R54
     - CI would take about 280 CPU-minutes after the second phase.
     - serious
     - Every step measures what it adds, and the README lists each bench's CPU-minutes.
     - CI prints each bench's CPU-minutes.
       Run: 227.9 CPU-minutes in the CI run at bd3f253 (the README's table), over the 200 of the plan.
       The levers are not taken yet, so this stays open.
   * - R55
     - WIDE read from the register that RANGE loads at FS falling gives the next conversion's range.
     - minor
     - Later step: a second flop carries the range of the conversion being registered.
     - Logic bench with the range changed every conversion. Not built yet.
   * - R56
     - A 10 to 100 mA step moves VINP by only about 10 mV, so the closed loop never uses the wide
       range.
     - minor
     - Later step: the loop starts from a soft start, then takes the step.
     - The closed-loop bench prints the conversions spent in each range. Not built yet.
   * - R57
     - The datasheet gave the model's DNL as the converter's, an IREF window holding only at the
       nominal gain codes, and no wait after power-up.
     - serious
     - Datasheet corrected.
     - Run: reference_neighbour at tt and ff_hot, startup at ss_cold and ff_hot.
