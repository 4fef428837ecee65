# Design notes

Each entry is a failure met while building the converter, with its cause and the fix that went in.

## Comparator

- **Untrimmed offset of about 11 mV sigma in the first cut.** The first stage was diode-loaded and had no voltage gain, so every later mirror stood at the input through 1/gm of the pair. The comparator is now a single mirror: the ramp side's diode is copied into the VIN side's drain, lvt drain cascodes with their gates on the inputs keep both pair devices at the same Vsd, and the first stage has a gain of about 260 to 530 at the trip point (comp_otrim). The device groups' shares are in the table below.
- **The two comparators' tails differed by about 9 %.** Each comparator built its bias from unlike devices. Both now take PBIAS from one diode of four tail units in eadc_mirror, and every current in the comparator is a copy of that unit (4/2) or of the 1/4 trim unit.
- **Trim bits and reference of unlike widths.** The kit's threshold shift depends on the width, so a 1 um unit and a 32 um bit do not scale. Every bit is 2^k fingers of the 1/4 unit, and the DAC reference is 24 of them.
- **The OTRIM deck's fine sweep never ran.** The bounds of the fine sweep were vectors of the coarse sweep's plot, which `destroy all` removed first. They are now shell variables.
- **The pair deck failed in 17 of 30 samples.** The fine window reached only 0.2 mV above the coarse crossing, and the coarse crossing is interpolated on a 1 mV grid. The window is now +/-1.2 mV.
- **The offset-share deck took 12 minutes.** `alterparam` with `reset` reads the circuit in again and dropped the held IREF, so every DC point fell back to gmin stepping. The gate sources are now changed with `alter`, and the deck takes 1.5 minutes.
- **The comparator loads the ramp unevenly at ff_hot.** Below the crossing it takes 185 fF at ff_hot against 37 fF at ss_cold and 66 fF at tt (comp_delay at each corner), so the ramp runs slow early and the needed GTRIM moves by half a code with the slope's definition. The gain trim absorbs it, and every corner's needed code stays 4.3 or more from either end on the extracted core.

- **Delay of 72 ns at tt.** With the ramp far below VIN, the off side's diode load carried almost no current and sat about 0.3 V low, so it had to be recharged through about 150 fF at the crossing. A 0.25 uA floor current into each load (xmpfa, xmpfb) took the delay to 69 ns.
- **Delay of 69 ns, mostly dynamic offset.** 33 kohm of source degeneration turned the ramp's displacement current into offset and cut gm. 15 kohm gave 63.6 ns at tt and 68.6 ns at ss_cold.
- **A 3 uA tail made the delay worse (81 to 89 ns).** The half-width second-stage copy it needed left a systematic imbalance at the second-stage node. The copies went back to 1:1 with a 2 uA tail.
- **Trim bits not binary.** A 0.5 um unit carried about 25 % more current per width than the wide bits, so bit 0 came out heavy. Every bit is now built from 1 um fingers, the width of the reference diode.
- **Trim step of 1.1 mV.** The DAC reference was scaled from 0.125 uA instead of the 0.25 uA that the tail reference carries. The DAC source was cut to 1.3/2.
- **OTRIM deck never finished.** A DC sweep of RAMP sent every point through gmin stepping. A bench-side servo now holds the second-stage node at VDD/2, one operating point per code.
- **Headroom deck read the tail current at RAMP = 0.** The operating point took the PWL value at t = 0. RAMP is now held at the input level for the operating point.

## Ramps and pulse former

- **Ramp node 3 % large.** The 15 um MIM units were sized before the drawn wiring (145 fF on each ramp) and the comparator's load below its crossing (66 fF at tt) were known, so the extracted node was 2.06 pF. Units of 14.75 um give 1.997 pF (an AC deck on the extracted core at tt, cross-checked by the ramp deck's 0.5046 V/us at GTRIM 7).
- **The schematic core needs GTRIM 1.96 at ff_hot.** Without the wiring its node is 1.86 pF, 7 % fast, which breaks the 2.5-code margin. Ideal capacitors cannot go into eadc_ramps, because LVS refuses them, so every bench of the converter runs the extracted core.
- **LVS refused the estimated wire loads** in eadc_mirror, eadc_tgate and eadc_ramps. They were removed, and the drawn wiring now stands in their place.
- **DRC on the first drawing:** notches in li and met1 (li.3, m1.2), merged contacts (ct.1, ct.2), via4 spacing, Magic's tap distance (LU.3) and tap islands placed outside the wells. Each was fixed in layout/eadc_ramps.py.
- **VDD shorted to IREF on the array's axis,** where two mirrored straps met. The strap was moved off the axis.
- **RAMPP carried 4.6 fF more wiring than RAMPM,** from met2 lines that were not mirrored. Mirroring them brought the difference to 0.11 fF.

- **Ramp mismatch of 0.22 % with three-segment cells.** The source segment of a series stack carries more than its share of the threshold mismatch, so the Pelgrom estimate (0.15 %) was low. Four segments gave 0.14 %, and the sizing script applies a 1.5 times margin.
- **Comparator bias 36 % high.** After the cells went to four segments the IBP and IBM stacks were still three deep. They are four deep now.
- **0.15 uA of leakage at ff_hot** came from L = 0.15 um GTRIM inverters. L = 0.5 um took the mirror from 4.63 to 4.48 uA.
- **Core benches three times slower than needed.** The mirror's unit cells were drawn as about 70 separate four-device stacks, 290 transistors of the core's 400. Parallel cells of one branch are now one wider cell, the same gate area.

## Control logic

- **The clear could not end 2 ns before the ramp release**, because both changed on the same FREF edge. The first fix released the ramps on a falling FC edge, which locked the ramp start to FC and so removed the phase averaging that the gain trim needs. The ramp reset is now a flop on FREF, and eadc_core delays its release by eleven clkdlybuf4s50_1. The core sees the OR of ramp_rst and its delayed copy, so the reset still asserts at once when FS falls. The release deck gives 2.38 ns of margin at ff_hot and a release delay of 6.4 ns at ss_cold.
- **DV flagged the cleared word after reset.** DV now stays low until the first whole conversion after reset has been registered.
- **RAMP_RST low through reset in Verilator.** Verilator starts every flop at 0, so an asynchronous set that reacts only to an edge never fired. Reset now drives that set as a level, and vlnggen gets `--x-initial-edge`.
- **False unknown outputs in Icarus.** `$isunknown` of a concatenation was evaluated wrongly. The testbench uses an XOR reduction.
- **yosys-slang rejected an instance named `cell`** (a keyword) and a flop with two asynchronous loads. The instance was renamed and the loads merged into one set.
- **Verilator MULTIDRIVEN** on a synchroniser vector written from two clock domains. The first stage is a signal of its own.
- **The code-centre checks could not see the half-period shift.** Both ways of removing it still passed, so the testbench gained code-width and phase-averaged transition checks.

## Benches

- **The drawn core made the converter's benches six times slower.** Magic writes each of the 399 fingers of the core as a transistor of its own, and the comparator's 150 units were separate instances. Parallel fingers are now merged (layout/merge_parallel.py, every capacitor kept) and the comparator's units are fingers of one device each: a 6 us transient at tt went from 35.8 to 17.0 s, against 14.2 s for the schematic core.
- **A pause read as a convergence failure.** ngspice reports a pause with the last stored error message, so a step that was rejected and retried made `stop when` print "Too many iterations without convergence". The session takes such a line as a pause only when the transient has reached the stop time and nothing else was reported.

- **The second transient of a session started with a dead logic.** ngspice's `reset` does not reinitialise d_cosim, and the Verilator shim keeps its last outputs in static memory, so an output that started where it had stopped gave no event. Each transient now reads the circuit in again with a fresh copy of the library. The same deck and seed draw the same mismatch sample (checked by identical edge times).
- **Ramp slope drifted 11 % over the first conversions.** The logic's outputs start at 0 at the operating point, so the ramps were not in reset there and sat at VDD with the mirror in triode. Discharging them at t = 0 kicked the IREF gate line, which recovers over tens of us through its large gate area. ramp_rst now leaves the d_cosim wrapper inverted and is driven by a kit inverter, so the operating point holds the ramps in reset.
- **Pulse formers set a few ns before their comparator.** At ngspice's default reltol of 1e-3 the transient accepted a Newton solution on the other side of the pulse former's latch. reltol = 1e-4 with Gear integration (signoff's `spice.options`) removed it, at about 20 % more run time.
- **The supply bench never saw a ramp release.** The logic releases the ramps on FC, and the bench held FC low through the lead-in. FC now starts before the first FS rising edge.

## Open

- **Two codes two steps high with the logic as kit cells.** The supply bench at tt read +22.5 mV as 6 and -27.5 mV as 7, both in one of its eight processes, while the same logic in d_cosim converts every case of the convert series at all three corners. The cause has not been found yet. It is on the pending list as conversion_every_code.
- **Untrimmed offset of about 11 mV sigma.** Half the mismatch samples lie beyond the +/-9.5 mV OTRIM range, against a budget of 2.3 mV sigma. The input pair alone gives about 0.5 mV, so the load diodes, floor-current sources, second-stage mirror and degeneration resistors must be budgeted and enlarged. It is on the pending list as offset_trimmed and offset_held.
