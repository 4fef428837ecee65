# Design notes

Each entry is a failure met while building the converter, with its cause and the fix that went in.

## Comparator

- **Untrimmed offset of about 11 mV sigma in the first cut.** The first stage was diode-loaded and had no voltage gain, so every later mirror stood at the input through 1/gm of the pair. The comparator is now a single mirror: the ramp side's diode is copied into the VIN side's drain, lvt drain cascodes with their gates on the inputs keep both pair devices at the same Vsd, and the first stage has a gain of about 260 to 530 at the trip point (comp_otrim). The device groups' shares are in the table below.
- **The two comparators' tails differed by about 9 %.** Each comparator built its bias from unlike devices. Both now take PBIAS from one diode of four tail units in eadc_mirror, and every current in the comparator is a copy of that unit (4/2) or of the 1/4 trim unit.
- **Trim bits and reference of unlike widths.** The kit's threshold shift depends on the width, so a 1 um unit and a 32 um bit do not scale. Every bit is 2^k fingers of the 1/4 unit, and the DAC reference is 24 of them.
- **The OTRIM deck's fine sweep never ran.** The bounds of the fine sweep were vectors of the coarse sweep's plot, which `destroy all` removed first. They are now shell variables.
- **The pair deck failed in 17 of 30 samples.** The fine window reached only 0.2 mV above the coarse crossing, and the coarse crossing is interpolated on a 1 mV grid. The window is now +/-1.2 mV.
- **The offset-share deck took 12 minutes.** `alterparam` with `reset` reads the circuit in again and dropped the held IREF, so every DC point fell back to gmin stepping. The gate sources are now changed with `alter`, and the deck takes 1.5 minutes.
- **The comparator loaded its ramp with 185 fF at ff_hot** between 0.05 and 0.25 V of ramp, against 66 fF at tt and 37 fF at ss_cold. We first put it down to tail current moving to the VIN side, which was wrong: at RAMP = 0 the ramp side carried 4.21 of 4.43 uA. The 4/8 NMOS load diode sat at 0.77 V, so the ramp-side lvt cascode (gate on RAMP) had 83 mV and the ramp-side pair device 22 mV of Vsd. Both were in triode, and the tail rose to 0.88 V, so the pair's channel charge rode on the ramp. The +80 mV edge of one trim-bench sample at ff_hot landed at 904.7 ns. The load is now two 4/6 fingers (0.66 V at ff_hot with RAMP = 0) and the cascodes are two 4/1 fingers in the tail's VDD well, whose body effect gives them room above the load. The pair then keeps 0.10 V of Vsd and the ramp load below the crossing is 57, 47 and 70 fF at tt, ss_cold and ff_hot (comp_delay).
- **An lvt load kept the cascode in saturation but cost offset and delay.** With RAMP at 0 V the ramp-side cascode can only stay saturated if the load diode sits below about 0.50 V at ff_hot, which is the cascode's own threshold with its body effect. An lvt 16/4 load (0.46 V) does that, but the lvt Vth coefficient is 1.6 times the standard one and the load ran in weak inversion (gm over that of the pair 1.2), so its share of the offset was 1.16 mV (one comparator 1.39 mV), and the delay at ff_hot went to 61 to 62 ns. Standard loads of 4 um fingers trade the same way (comp_delay at tt and ff_hot, comp_share at tt): 8/4 gives 47 ns, 8/5 53 ns with one comparator at 1.06 mV, 8/6 58 ns and 0.98 mV, 8/8 68 to 70 ns. 8/6 was kept, and with it the ramp-side cascode is still in triode at RAMP = 0 at ff_hot (66 mV against a Vdsat of 223 mV at the operating point), while the pair has 0.10 V.
- **A cascode in the pair's well put its own channel on the ramp.** With the 8/6 load and the cascodes' well on the tail, the ramp-side cascode sits deeper in triode at RAMP = 0, and the ramp load at ff_hot was 89 fF with 8/1 cascodes and 126 fF with 16/1, against 70 fF with 8/1 in the VDD well.
- **The tail fell from 4.41 to 3.50 uA past the crossing at ss_cold.** With the ramp above VIN the copy had nothing to sink, so load_input and the VIN side rose until the ramp side took the tail back, with the tail node at 1.55 V against 1.62 V of supply. An lvt clamp (xclamp) from load_input into the load diode now carries the VIN side's current past the crossing. comp_delay reads the tail from a copy of the tail device whose drain follows the tail net, and the ratio after to before is 0.995, 0.967 and 0.996 at tt, ss_cold and ff_hot. The tail now stays at VIN plus the pair's Vsg past the crossing, so a tripped comparator loads its ramp with 129 to 193 fF from then on (ramp_load_above_ff), where it used to take nothing. That charge comes after the comparator's own edge and does not reach the conversion.
- **Delay of 72 ns at tt.** With the ramp far below VIN, the off side's diode load carried almost no current and sat about 0.3 V low, so it had to be recharged through about 150 fF at the crossing. A 0.25 uA floor current into each load (xmpfa, xmpfb) took the delay to 69 ns.
- **Delay of 69 ns, mostly dynamic offset.** 33 kohm of source degeneration turned the ramp's displacement current into offset and cut gm. 15 kohm gave 63.6 ns at tt and 68.6 ns at ss_cold.
- **A 3 uA tail made the delay worse (81 to 89 ns).** The half-width second-stage copy it needed left a systematic imbalance at the second-stage node. The copies went back to 1:1 with a 2 uA tail.
- **Trim bits not binary.** A 0.5 um unit carried about 25 % more current per width than the wide bits, so bit 0 came out heavy. Every bit is now built from 1 um fingers, the width of the reference diode.
- **Trim step of 1.1 mV.** The DAC reference was scaled from 0.125 uA instead of the 0.25 uA that the tail reference carries. The DAC source was cut to 1.3/2.
- **OTRIM deck never finished.** A DC sweep of RAMP sent every point through gmin stepping. A bench-side servo now holds the second-stage node at VDD/2, one operating point per code.
- **Headroom deck read the tail current at RAMP = 0.** The operating point took the PWL value at t = 0. RAMP is now held at the input level for the operating point.

## Offset by device group

Each group's share is the shift of the trip point per volt of gate offset on one side of the group (a copy of eadc_comp with a gate source on that group, DC trip at VIN = 0.3 V, tt) times the group's Pelgrom sigma from the kit's Vth mismatch coefficient of its bin. A matched pair's sigma is that of the difference of its two devices. Made by `signoff sim signoff/eadc.toml comp_share --corner tt` (eadc/comp_share.py).

| Group | Devices | Sigma (mV) | Trip shift per gate volt | Share (mV) |
|---|---|---|---|---|
| pair | input pair, 120/1 | 0.756 | +0.992 | 0.750 |
| cascode | lvt drain cascodes, 8/1 | 6.945 | +0.0041 | 0.028 |
| load | load mirror, 8/6 | 0.685 | +0.924 | 0.633 |
| stage2 | second-stage lvt NMOS, 1/0.5 | 7.716 | -0.0039 | 0.030 |
| stage2_load | second-stage load unit, 4/2 | 2.070 | -0.0039 | 0.008 |
| tail | 32 units of 4/2 | 0.366 | +0.0002 | 0.000 |
| trim_units | bit 5 against bits 0 to 4 at code 0, 32 of 1/4 | 0.732 | -0.080 | 0.059 |
| trim_bias | trim reference mirror, 4/4 | 1.187 | +0.0002 | 0.000 |
| one comparator | root sum of squares | | | 0.98 |
| two comparators | | | | 1.39 |

The budget was 1.0 mV for one comparator and 1.4 mV for two. Over 30 mismatch samples (`signoff sim signoff/eadc.toml comp_pair --corner tt,ss_cold,ff_hot --samples 30`), two comparators driven by one ramp with both inputs at 0.3 V differ by 1.40, 1.40 and 1.37 mV sigma in edge time at tt, ss_cold and ff_hot (2.81 ns at 0.5 V/us at tt) and by 1.39, 1.38 and 1.36 mV in their DC trip points, so delay mismatch adds almost nothing. Each comparator's own trip point has 0.90 to 1.00 mV sigma. The delay itself spreads with the samples (2.3 to 2.5 ns sigma), and the slowest of 30 reaches 61.0 ns at tt and 62.2 ns at ff_hot, past the 60 ns that comp_delay holds for the nominal device.

## Ramps and pulse former

- **Ramp node 3 % large.** The 15 um MIM units were sized before the drawn wiring (145 fF on each ramp) and the comparator's load below its crossing (66 fF at tt) were known, so the extracted node was 2.06 pF. Units of 14.75 um gave 1.997 pF (an AC deck on the extracted core at tt, cross-checked by the ramp deck's 0.5046 V/us at GTRIM 7), and the crossings below moved them to 14.82 um.
- **The schematic core needs GTRIM 1.96 at ff_hot.** Without the wiring its node is 1.86 pF, 7 % fast, which breaks the 2.5-code margin. Ideal capacitors cannot go into eadc_ramps, because LVS refuses them, so every bench of the converter runs the extracted core.
- **The gain code at the trim condition sat 2.07 codes from the end at ff.** The margin rows were judged at each corner's own supply and temperature, but the trim runs at 27 C and 1.8 V, where ff needs the lowest code, and it picked GTRIM 2 in every trim-bench sample. The ramp deck now also prints the code that puts +75 mV at 150 ns of time difference (gtrim_trim_needed), and a row holds it 2.5 codes from either end at the trim condition. With the comparator's new load the ramps need fewer codes at ff_hot, which left room above, so the MIM unit went from 14.82 to 14.94 um. `signoff sim signoff/eadc.toml ramps --corner tt,ss_cold,ff_hot` then gives the trim's code 6.53, 10.59 and 2.71 at 27 C and 1.8 V, and the slope's code 7.45, 11.25 and 3.72 at each corner's own supply and temperature. At the crossings of `signoff/blocks/eadc.toml` the slope's code lies between 3.38 and 11.53 and the trim's between 2.73 and 10.47.
- **LVS refused the estimated wire loads** in eadc_mirror, eadc_tgate and eadc_ramps. They were removed, and the drawn wiring now stands in their place.
- **DRC on the first drawing:** notches in li and met1 (li.3, m1.2), merged contacts (ct.1, ct.2), via4 spacing, Magic's tap distance (LU.3) and tap islands placed outside the wells. Each was fixed in layout/eadc_ramps.py.
- **VDD shorted to IREF on the array's axis,** where two mirrored straps met. The strap was moved off the axis.
- **RAMPP carried 4.6 fF more wiring than RAMPM,** from met2 lines that were not mirrored. Mirroring them brought the difference to 0.11 fF.
- **Ramp mismatch of 0.22 % with three-segment cells.** The source segment of a series stack carries more than its share of the threshold mismatch, so the Pelgrom estimate (0.15 %) was low. Four segments gave 0.14 %, and the sizing script applies a 1.5 times margin.
- **Comparator bias 36 % high.** After the cells went to four segments the IBP and IBM stacks were still three deep. They are four deep now.
- **0.15 uA of leakage at ff_hot** came from L = 0.15 um GTRIM inverters. L = 0.5 um took the mirror from 4.63 to 4.48 uA.
- **Core benches three times slower than needed.** The mirror's unit cells were drawn as about 70 separate four-device stacks, 290 transistors of the core's 400. Parallel cells of one branch are now one wider cell, the same gate area.

## Control logic

- **The clear could not end 2 ns before the ramp release**, because both changed on the same FREF edge. The first fix released the ramps on a falling FC edge, which locked the ramp start to FC and so removed the phase averaging that the gain trim needs. The ramp reset is now a flop on FREF, and the core delays its release (eadc_release). The core sees the OR of ramp_rst and its delayed copy, so the reset still asserts at once when FS falls.
- **The release delay took half the run time of every core bench.** Eleven clkdlybuf4s50_1 made 88 gate transitions a conversion, and a 8.7 us transient of the core at tt took 25.4 s against 8.8 s with no delay at all. One RC (24 kohm of res_high_po, a 10 um MIM) between two kit inverters now gives the delay with four transitions, in 11.9 s. Its resistor and MIM follow the res and cap corners, which the kit's corners pair with the transistors, so the delay still tracks the logic: `signoff sim signoff/eadc.toml release --corner tt,ss_cold,ff_hot` gives a margin of 3.70, 5.67 and 2.76 ns after the clear, and a release delay of 4.6, 7.3 and 3.4 ns (the chain gave 5.4, 9.3 and 4.0 ns, and 9.3 ns was past the 7.5 ns of the last-edge budget).
- **DV flagged the cleared word after reset.** DV now stays low until the first whole conversion after reset has been registered.
- **RAMP_RST low through reset in Verilator.** Verilator starts every flop at 0, so an asynchronous set that reacts only to an edge never fired. Reset now drives that set as a level, and vlnggen gets `--x-initial-edge`.
- **False unknown outputs in Icarus.** `$isunknown` of a concatenation was evaluated wrongly. The testbench uses an XOR reduction.
- **yosys-slang rejected an instance named `cell`** (a keyword) and a flop with two asynchronous loads. The instance was renamed and the loads merged into one set.
- **Verilator MULTIDRIVEN** on a synchroniser vector written from two clock domains. The first stage is a signal of its own.
- **The code-centre checks could not see the half-period shift.** Both ways of removing it still passed, so the testbench gained code-width and phase-averaged transition checks.
- **The window synchroniser's MTBF at ss_cold was about two hours.** Its two stages were dfrtp_1, whose latches regenerate with a tau of 2.63 ns (master) and 3.56 ns (slave) at ss, -40 C and 1.62 V, against 77 and 84 ps at tt. Every kit cell uses hvt PMOS devices, and at that corner they sit near threshold at the latch's balance point (about 0.67 V). The chain estimate gave 7.0e3 s for the closing edge. Two more dfrtp_1 stages would have reached about 1e6 years, but each flop clocked through the high half costs about 2.3 uA, which the supply row cannot carry once the wide range comes. The two stages are now eadc_sync, a hand-written cell beside eadc_ctrl in eadc_top, whose latches are lvt with the clock and clear switches kept off the storage nodes. It sits outside eadc_core, so the d_cosim benches keep 200 MHz clocks out of the analog netlist and see a behavioural copy (rtl/eadc_sync.sv). Its latches regenerate with 65.7 and 66.8 ps at ss_cold (39.5 and 40.1 ps at tt), and the MTBF at ss_cold is now 9.6e45 s for the closing edge and 3.1e45 s for the opening edge (sync_resolution, described under Benches). FC_RUN leaves the logic without a port buffer, because the flow's clkdlybuf4s15_1 there would take about 47 fJ a cycle. `signoff sim signoff/eadc.toml supply --corner tt` now gives 32.70 uA (34.95 uA with the kit flops in the CI run at 46c3774) and reads all 16 codes.

## Benches

- **The drawn core made the converter's benches six times slower.** Magic writes each of the 399 fingers of the core as a transistor of its own, and the comparator's 150 units were separate instances. Parallel fingers are now merged (layout/merge_parallel.py, every capacitor kept) and the comparator's units are fingers of one device each: a 6 us transient at tt went from 35.8 to 17.0 s, against 14.2 s for the schematic core.
- **The synchroniser bench.** `signoff sim signoff/eadc.toml sync_resolution --corner ss_cold` (eadc/sync_bench.py) starts each latch of eadc_sync, of the window gate's dlclkp_1 and of the opening flop's dfrtn_1 at its balance point and fits the growth of a 0.1 uV imbalance over three decades. It bisects D against CK through the logic's port buffer to 1e-14 s for both directions of D, and takes sync0's delay at 1e-10 to 1e-13 s from the balance. The second stage uses the first stage's curve, shifted by its longer output path and widened by the ratio of sync0's edge to the port buffer's where that is above 1. Past the last point a curve goes on with the slower of its last slope and the latch taus, and once CK falls the slave carries the state on with the measured handover gain (0.175 at ss_cold, 0.236 at tt). The window gate is counted as failing for every GATE edge within 0.1 ns of its balance, on either side, so the figure rests on eadc_sync alone. At ss_cold a rising GATE 0.1 ns before the balance let the gated clock rise 0.50 ns after its own clock, and 10 ps before it 0.70 ns after. The opening edge adds the opening flop, whose reset release is bisected against its falling edge and which has half a period to decide before eadc_sync samples. The one-flop formula exp(t_r / tau) / (T0 fc fd) is printed beside the chain, with T0 taken from the deepest measured point. At ss_cold the gate latch's balance moved by more than 1 ps between reltol 1e-5 and 1e-7, so the kit deck narrows only to 10 ps at the loose tolerance, and every search checks both ends of its bracket again at the tight one. The bench took 6.4 CPU-minutes at ss_cold and 7.0 at tt, with 94 and 92 transients.
- **A pause read as a convergence failure.** ngspice reports a pause with the last stored error message, so a step that was rejected and retried made `stop when` print "Too many iterations without convergence". The session takes such a line as a pause only when the transient has reached the stop time and nothing else was reported.

- **The second transient of a session started with a dead logic.** ngspice's `reset` does not reinitialise d_cosim, and the Verilator shim keeps its last outputs in static memory, so an output that started where it had stopped gave no event. Each transient now reads the circuit in again with a fresh copy of the library. The same deck and seed draw the same mismatch sample (checked by identical edge times).
- **Ramp slope drifted 11 % over the first conversions.** The logic's outputs start at 0 at the operating point, so the ramps were not in reset there and sat at VDD with the mirror in triode. Discharging them at t = 0 kicked the IREF gate line, which recovers over tens of us through its large gate area. ramp_rst now leaves the d_cosim wrapper inverted and is driven by a kit inverter, so the operating point holds the ramps in reset.
- **Pulse formers set a few ns before their comparator.** At ngspice's default reltol of 1e-3 the transient accepted a Newton solution on the other side of the pulse former's latch. reltol = 1e-4 with Gear integration (signoff's `spice.options`) removed it, at about 20 % more run time.
- **The start-up deck stalled at ff_hot.** Unpowered, the mirror's series stacks float, and at ff_hot Newton failed on their inner nodes for about 7 minutes per 20 ns of transient once the ramps were released with the mirror still off. The power-up stimulus (tester.sources with a PowerUp) now sets rshunt = 1e12, 1 pA/V from each node against the 1 uA bias. At ss_cold, which ran without it too, the settled time difference moved by 0.001 ns and the settle time not at all.
- **The supply bench never saw a ramp release.** The logic releases the ramps on FC, and the bench held FC low through the lead-in. FC now starts before the first FS rising edge.

- **CI took 372 CPU-minutes against about 200.** Besides the release delay above, every transient of the core benches threw two conversions away after reset: the lead-in ran to 5.2 us and the first conversion measured began at 7.25 us. The first whole conversion after reset (at 3.25 us) differs from the third by 3.4 ps of time difference at tt (0.002 mV), so it is now measured, and a trim code or input changed while a conversion is under way lets that conversion pass unread, as a tester would. FREF reaches the d_cosim logic straight from its source, because the two kit inverters that drove it cost about 40 time points an edge and only the supply bench's kit-cell logic sees an edge's shape. The trim bench went from about 256 to 80 CPU-seconds a sample at tt.

## Core model

- **ngspice's Verilator shim crashed with the model's delays.** The model's edges are delays known only at run time, so it needs Verilator's `--timing`, and ngspice's shim frees its VerilatedContext when its setup returns. The timing step then reads the freed context, and ngspice aborted with a double free at its first step. rtl/cosim/eadc_model_shim.cpp keeps the context with the model, evaluates the initial blocks at time 0 (without it Verilator stopped on a process due before its first time slot), and is built by mk/rtl.mk without vlnggen.
- **The model missed every FREF edge after the first microsecond.** ngspice took analog steps of several hundred ns across the FC edges, and d_cosim silently drops an input that arrives when its queue is full (the FREF edge at 1.25 us never reached the logic). The model deck gives d_cosim a queue of 4096 events.
- **Two FS periods in 14,000 conversions were 3 us long.** An output that d_cosim finds more than its delay (0.1 ns) in the past makes it shorten ngspice's step and drop the inputs it still held, and the model's pulse edges fall between ngspice's time points. With the pulses unreported (the shim's `word` argument) every output changes on a FREF edge and no edge was lost. A delay of 200 ns, longer than any step, lost instead the first of two pulse edges that came within about 50 ns of each other. So the sweeps of words run without the pulses, with steps up to 100 ns, and runs that need the pulse edges (agree, the trim on the model) hold the step to the 0.1 ns delay. A run that lost an edge stops, because every FS period is checked.
- **The first ramp release was read at t = 0.** The VCD's initial value of ramp_rst (0) counted as a falling edge, so the plan was aligned to time 0 and the first conversion was labelled with the inputs of the one before. Only 1 to 0 changes count now. The same fix moved the input changes from a FREF falling edge to 250 ns before the release, and the stimulus refuses a change on a FREF edge.
- **DNL of 0.85 LSB and two missing codes at ff_hot** were the sweep's, not the converter's. The model bench takes the gain code whose slope is nearest 0.5 V/us, and at ff_hot the comparators' delay falls by 124 ns per volt of input, which makes the LSB 3 % larger than the slope alone gives. The sweep to +/-77.5 mV then cut code 14 short and never reached 15. It now runs to +/-90 mV.
- **The delay's change with input came out with the wrong sign** when each level run's own ramp line was used. The comparator loads its ramp more as the ramp nears its input, so the slope measured between 0.1 and 0.2 V is 0.489 V/us with the input at 0.225 V and 0.510 V/us at 0.375 V (tt, GTRIM 7). The model has one line per gain code, so the delay is now taken from the line of the run at VREF, and it takes up that change (-46 ns/V at tt).
- **The comparator's trip at OTRIM +31 was not found at ff, -40 C and 1.62 V**, because the fine sweep started 0.8 mV below the coarse crossing and ended 0.2 mV above it. It now spans 1 mV each way.

- **CI went to about 212 CPU-minutes with the model, the agree bench and the routed supply bench.** The comparator's trim deck (comp_otrim), with its planted fault, took 29 CPU-minutes. Its fine sweep of each OTRIM code now starts 0.3 mV below the coarse crossing instead of 0.8 mV, and `signoff sim` of both versions at the three corners and both temperatures gave the same step, range, monotonicity and offset figures, in 428 against 903 s of wall time. The CI run at 46c3774 then missed the planted DAC fault: with bit 5 steered the wrong way the trip jumps by some 16 mV at one code, the sweep fell back to 0.5 mV steps, and a crossing taken from that grid can lie more than 0.15 mV below the trip, so the short fine sweep found none and the run gave no value. A 0.5 mV sweep is now taken again in 0.1 mV steps around its crossing; the faulted copy then reads one non-monotonic step, and the nominal figures moved by at most 0.01 mV (range -8.087 against -8.077 mV at tt, -40 C). The model bench measures the ramp slope at GTRIM 0, 5, 10 and 15 and at the nominal code, and takes the others as linear between them (within 1 % of the 16 measured slopes at tt), which took its block deck from about 17.7 to 8.1 us of simulated time. The flow runs once, in `make routed`, and the flow bench judges that run.

- **The model disagreed with the core by 2.22 ns at tt after the comparator repair.** The model's delay at each side was a line through the low, mid and high runs, but the second comparator to trip in the low and high runs is slower on the VINM side than on the VINP side (69.6 against 64.4 ns at tt, and 60.2 against 54.5 ns with the earlier comparator), while the whole core converts -80 and +80 mV within 0.26 ns of each other. The line carried that into 1.7 ns of offset between the sides, which with the new comparator left every time error between -2.22 and -1.23 ns (agree in the CI run at e153d56, 0.55 ns before the repair). The delay at VREF is now the mid run's own, where both comparators trip together as they do near zero input, and the line gives only its change with level. `signoff sim signoff/eadc.toml agree --corner tt` then gives 0.52 ns, and the model bench's DNL at the three corners moved by less than 0.03 LSB. The cause of the side difference in the block deck has not been traced.

- **The trim on the model saw one FC phase only.** d_osc takes its initial phase in degrees, and the model's converter passed the quarter-period steps as 0.25, 0.5 and 0.75, so every conversion of a trim on the model started FC at the same phase. The code-15 fraction could then read only 0 or 1, four guide readings said no more than one, and the gain search always had to weigh the codes on both sides of the transition. The deck now writes 360 times the phase.

## Production trim

- **The trim went past its budget of 24 conversions.** The budget was stated but never counted, and the model trim took 28 conversions in one sample of ten and exactly 24 in six. Even without the FC phase fault above, the sequence needed about 21 (bisection 6, guide 4, two gain codes of 4, second offset search 3), and a guide that missed by a code added a third gain code. Every conversion of the procedure now goes through a counter that fails the trim before starting the 25th (CONVERSION_BUDGET in eadc/trim.py). The sequence was shortened to fit, so that the final OTRIM code can also be read twice. The guide takes two conversions and two more only while the code stays more than 2.5 codes uncertain, the gain search keeps the first code that reads both +15 and a lower magnitude and stops weighing it there, and the second offset search walks one way from its start. On the tests' behavioural converter (1000 seeded parts, no noise) the old sequence took 16 to 25 conversions (two parts past 24) and the new one takes 13 to 22. The model trim's 10 samples at tt now take 13 to 20 (doc/model_trim.md), and the trim bench's 10 samples on transistors take 15 to 21, 16 to 21 and 14 to 20 at tt, ss_cold and ff_hot, with trimmed offsets of +0.07 to +0.38, +0.02 to +0.31 and +0.09 to +0.35 mV (CI run at bd3f253, with the repaired comparator).
- **A single noisy reading could settle the offset search.** Every code was read once, and with 1 mV rms of decision noise the behavioural converter's worst trimmed offset reached 2.18 mV with no error raised. The code that the second offset search keeps is now read again, and a third time when the two readings disagree, and the walk turns back from it when the median of its readings puts it above the crossing. Over 1000 seeded parts with 0.2, 0.5 and 1 mV rms (tests/test_trim.py) the worst trimmed offset is 0.85, 1.75 and 2.57 mV, and 18, 50 and 77 parts fail their trim on the budget. The 1 mV case still misses the specification's 2 mV, because a misled bisection and one wrong reading of the walk's start code can send the walk away from the crossing, and it stays listed as a miss.
- **The first cut of the shorter walk kept the code at which the sign changed.** That code was the one read twice, but it lies beyond the crossing whenever the walk goes up. The trim bench's offsets at tt moved from +0.02 to +0.27 mV (CI run at 46c3774) to -0.62 to -0.05 mV, and ss_cold sample 9 trimmed to -0.98 mV. In a replay of that sample on its own deck the offset at GTRIM 9 moved by 0.82 mV between OTRIM -1 and 0, against 0.19 to 0.34 mV for the neighbouring steps (two conversions at each code after the trim). The walk now keeps the code of the pair that reads below, as the bisection does, and reads that one twice.
- **The first zero-input reading after the gain search is biased.** In the same sample the conversion at zero input right after the +75 mV weighing read dT of -1.81 ns at OTRIM -2, against -0.84 ns for the same code later, about 0.5 mV of input. The walk's start reading carries it. A settling conversion would cost one of the budget's conversions, and none is spent on it.

## Supply bench

The supply bench runs the whole macro with the logic as C-extracted kit cells. Almost all of its time goes to FC: with FC running a 100 ns stretch takes about 880 time points, against 5 with FC stopped. At signoff's options and with FC free-running it would cost several hundred CPU-minutes, so it uses three levers, each kept only with a recorded comparison. reltol is 1e-3. FC is a DC level in the low halves, where the FC gate is shut, and in the first 400 ns of each high half, before any pulse edge of the bench's codes can open the window (the first comes about 530 ns after FS rises, and the bench stops if a window opens less than 50 ns after FC starts). The charge that FC draws in those stretches is measured once (a low half held in reset, and the first 400 ns of a high half with FC running against stopped) and added to every conversion. `signoff sim signoff/eadc.toml supply_check --corner tt` converts +2.5 and -7.5 mV three ways:

| Run | Words | Current | CPU seconds |
|---|---|---|---|
| FC from 400 ns after FS rises to FS falling, its charge outside that added, reltol 1e-3 (the bench) | 01/0, 10/1 | 32.191 uA | 406 |
| FC free-running, reltol 1e-3 | 01/0, 10/1 | 32.336 uA | 1626 |
| FC as in the bench, signoff's options (reltol 1e-4, Gear) | 01/0, 10/1 | 32.391 uA | 826 |

The bench's current is 0.45 % below the free-running FC and 0.62 % below signoff's options, with the same words, so the levers stay. FC adds 3.0 pC in a low half and 12.1 pC in the first 400 ns of a high half, where the open clock gate and the synchroniser draw about 30 uA. The CPU seconds were taken with the machine shared by other runs. Before the high-half lever the bench matched the free-running FC to 0.12 % and signoff's options to 0.86 %.

- **The supply bench moved to the routed logic.** `make routed` runs the stock flow (flow/config.mk) and turns its 6_final.v into SPICE with each routed net's SPEF total as one capacitor to VSS (201 fF in all), with fill and tap cells left out and any antenna diode taken from the SPEF, since 6_final.v drops them. The flow adds the FREF clock tree (three clkbuf_4), nine port buffers on RST_N and the outputs, one buf_4 and seven tie cells, and no hold buffer. With it the current rose 3.7 % (34.95 against 33.7 uA at tt, 14.43 against 14.1 uA held in reset) and the bench's cost 30 %, from 73.2 to 95.5 CPU-minutes, which follows the element count (1254 against 1110 transistors): both netlists run side by side over the first conversion took 698 and 536 s with 6144 and 5777 time points. The port buffer on RAMP_RST delays the ramps' release by a gate more than the release deck models, which only adds to its margin.
- **Two wrong codes of the first cut** (+22.5 mV read 6, -27.5 mV read 7) are gone. The cause named in the review was bypass=1, which moved a comparator's delay by 15 ns. The bench now runs without bypass, and `signoff sim signoff/eadc.toml supply --corner tt` reads all 16 codes right (33.7 uA, 14.1 uA held in reset).

## Corner crossings

Each block's shortest deck was run once outside CI at three crossings of the corners, with
`signoff sim signoff/blocks/eadc.toml mirror_gain tgate comp_delay pulse_release release ramps --corner ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low`.
The corners are ff at 85 C and 1.62 V with res and cap low, ff at 85 C and 1.98 V with res and cap
high, and ss at -40 C and 1.62 V with res and cap low (ss at -40 C and 1.62 V with res and cap high is
ss_cold itself).

| Deck | ff, 85 C, 1.62 V | ff, 85 C, passives high | ss, -40 C, passives low |
|---|---|---|---|
| mirror_gain: gain at codes 0, 7, 15 | 0.800, 1.011, 1.252 | 0.800, 1.011, 1.252 | 0.800, 1.009, 1.248 |
| mirror_gain: IREF pin voltage, V | 0.34 | 0.70 | 0.18 |
| tgate: on-resistance, kohm | 2.91 | 2.37 | 2.05 |
| tgate: leakage, nA | 0.0043 | 0.0039 | 0.0003 |
| comp_delay: delay, ns | 59.0 | 57.8 | 54.3 |
| comp_delay: current, uA | 4.56 | 4.73 | 4.38 |
| comp_delay: ramp load below the crossing, fF | 74.9 | 69.3 | 47.1 |
| comp_delay: tail after the crossing over before | 0.993 | 0.996 | 0.967 |
| pulse_release: release to Q, ns | 0.17 | 0.13 | 0.28 |
| release: margin after the clear, ns, eleven delay cells (kit cells as in the kit) | 4.94 | 3.37 | 7.62 |
| release: release delay, ns, eleven delay cells | 5.8 | 4.0 | 9.3 |
| release: margin after the clear, ns, RC delay | 3.08 | 4.71 | 3.50 |
| release: release delay, ns, RC delay | 4.0 | 5.4 | 5.1 |
| ramps: needed GTRIM, 14.75 um units | 4.11 | 11.85 | 2.47 |
| ramps: needed GTRIM, 14.82 um units | 4.38 | 12.18 | 2.74 |
| ramps: needed GTRIM, 14.82 um units, comparator load of two 4/6 fingers | 3.34 | 10.96 | 2.91 |
| ramps: needed GTRIM, 14.94 um units | 3.80 | 11.53 | 3.38 |
| ramps: GTRIM for the trim's target, 14.94 um units | 2.73 | 10.47 | 2.86 |

Every block works at every crossing. The ramps missed the project's 2.5-code margin by 0.03 code
with the passives low against ss transistors, while the high crossing kept 3.15 codes, so the MIM
unit went from 14.75 to 14.82 um, which leaves 2.74 and 2.82 codes. The chain of delay cells reached 9.3 ns
at ss with the passives low (and at ss_cold with the kit cells C-extracted), above the 7.5 ns that the last-edge
budget allows. The RC delay that replaced it was run at the same crossings with
`signoff sim signoff/blocks/eadc.toml release --corner ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low`
and stays between 4.0 and 5.4 ns there, with at least 3.08 ns of margin.
With the comparator's lighter ramp load at ff_hot the passives-high crossing fell from 12.18 to 10.96
codes, and the MIM unit then went to 14.94 um (see the ramps' notes above).

## Open


- **The ramp-side cascode is still in triode with RAMP at 0 V at ff_hot.** It keeps 66 mV of Vsd against a Vdsat of 223 mV, because it saturates only with the load diode below about 0.50 V there and the 8/6 load sits at 0.66 V. Three ways were tried (an lvt 16/4 load, standard loads from 8/4 to 8/8, the cascodes in the pair's well), and each that saturates it misses either the 1.0 mV offset budget of one comparator or the 60 ns delay (see Comparator above). The pair itself keeps 0.10 V, so the ramp load below the crossing is 70 fF at ff_hot, inside its 80 fF row. A load that sits lower without more gm, for example a larger pair that leaves room in the offset budget for a wider load, has not been tried.
- **The slowest comparator of 30 mismatch samples takes 61.0 ns at tt and 62.2 ns at ff_hot** (`signoff sim signoff/eadc.toml comp_pair --corner tt,ff_hot --samples 30`), against 56.7 and 57.9 ns for the nominal device in comp_delay, whose row is at most 60 ns. The converter's rows see it through the trim bench's last edges, which stay at most 873.5 ns over its samples.
- **A missing IREF reads SIGN 11 and MAG 0 at ff_hot,** the word of zero error, where tt and ss_cold give the over-speed word (`signoff sim signoff/eadc.toml reference --corner tt,ss_cold,ff_hot`). The cause has not been traced. The datasheet asks for IREF and both clocks to be monitored outside the macro, and a detector of a missing reference that forces SIGN 00 belongs with the power-down switch at the IREF pin. With GTRIM 3 held at ff_hot (`reference_neighbour`) the missing IREF read SIGN 01 and MAG 0 in one run and SIGN 11 and MAG 0 in another run of the same deck, so that word is not repeatable.
- **Words are wrong for about 55 us after power-up.** The IREF pin is the mirror's gate line, which the supply ramp lifts and only the 1 uA out of the pin brings down. After a 1 us ramp the words, with DV set, were the over-speed or zero-error word and then magnitudes too high, and settled within 0.1 LSB from the conversions starting 53 us (ss_cold) and 55 us (ff_hot) after the ramp (`signoff sim signoff/eadc.toml startup --corner ss_cold,ff_hot`). The circuit is unchanged: the datasheet asks for RST_N low for 60 us after VDD is up, and a counted DV hold after wake-up is the later step of review item R52.
- **One trimmed sample of the model trim has a narrow code at one FC phase.** In doc/model_trim.md sample 2 (OTRIM 4, GTRIM 7) reads word +12.5 only 0.49 LSB wide at phase 0 of 8, so its DNL is 0.512 LSB, while its other seven phases stay within 0.23 LSB and every other sample within 0.242 LSB. With the earlier delay fit of the model the same sample trimmed to OTRIM 7 and gave 0.227 LSB (`signoff sim signoff/eadc.toml model_trim --corner tt --samples 2`, run by hand). A narrow code in the middle of the range at a single phase points at the sweep's timing rather than the converter, but this has not been shown. The dnl row runs the nominal model and is met at every corner.
