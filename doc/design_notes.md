# Design notes

Each entry is a failure met while building the converter, with its cause and the fix that went in.

## Comparator

- **Delay of 72 ns at tt.** With the ramp far below VIN, the off side's diode load carried almost no current and sat about 0.3 V low, so it had to be recharged through about 150 fF at the crossing. A 0.25 uA floor current into each load (xmpfa, xmpfb) took the delay to 69 ns.
- **Delay of 69 ns, mostly dynamic offset.** 33 kohm of source degeneration turned the ramp's displacement current into offset and cut gm. 15 kohm gave 63.6 ns at tt and 68.6 ns at ss_cold.
- **A 3 uA tail made the delay worse (81 to 89 ns).** The half-width second-stage copy it needed left a systematic imbalance at the second-stage node. The copies went back to 1:1 with a 2 uA tail.
- **Trim bits not binary.** A 0.5 um unit carried about 25 % more current per width than the wide bits, so bit 0 came out heavy. Every bit is now built from 1 um fingers, the width of the reference diode.
- **Trim step of 1.1 mV.** The DAC reference was scaled from 0.125 uA instead of the 0.25 uA that the tail reference carries. The DAC source was cut to 1.3/2.
- **OTRIM deck never finished.** A DC sweep of RAMP sent every point through gmin stepping. A bench-side servo now holds the second-stage node at VDD/2, one operating point per code.
- **Headroom deck read the tail current at RAMP = 0.** The operating point took the PWL value at t = 0. RAMP is now held at the input level for the operating point.

## Ramps and pulse former

- **Ramp mismatch of 0.22 % with three-segment cells.** The source segment of a series stack carries more than its share of the threshold mismatch, so the Pelgrom estimate (0.15 %) was low. Four segments gave 0.14 %, and the sizing script applies a 1.5 times margin.
- **Comparator bias 36 % high.** After the cells went to four segments the IBP and IBM stacks were still three deep. They are four deep now.
- **0.15 uA of leakage at ff_hot** came from L = 0.15 um GTRIM inverters. L = 0.5 um took the mirror from 4.63 to 4.48 uA.
- **Core benches three times slower than needed.** The mirror's unit cells were drawn as about 70 separate four-device stacks, 290 transistors of the core's 400. Parallel cells of one branch are now one wider cell, the same gate area.

## Control logic

- **The clear could not end 2 ns before the ramp release**, because both changed on the same FREF edge. The ramps are now released on the first falling FC edge after FS rises, 2.5 to 7.5 ns after FS.
- **RAMP_RST low through reset in Verilator.** Verilator starts every flop at 0, so an asynchronous set that reacts only to an edge never fired. Reset now drives that set as a level, and vlnggen gets `--x-initial-edge`.
- **False unknown outputs in Icarus.** `$isunknown` of a concatenation was evaluated wrongly. The testbench uses an XOR reduction.
- **yosys-slang rejected an instance named `cell`** (a keyword) and a flop with two asynchronous loads. The instance was renamed and the loads merged into one set.
- **Verilator MULTIDRIVEN** on a synchroniser vector written from two clock domains. The first stage is a signal of its own.
- **The code-centre checks could not see the half-period shift.** Both ways of removing it still passed, so the testbench gained code-width and phase-averaged transition checks.

## Benches

- **The second transient of a session started with a dead logic.** ngspice's `reset` does not reinitialise d_cosim, and the Verilator shim keeps its last outputs in static memory, so an output that started where it had stopped gave no event. Each transient now reads the circuit in again with a fresh copy of the library. The same deck and seed draw the same mismatch sample (checked by identical edge times).
- **Ramp slope drifted 11 % over the first conversions.** The logic's outputs start at 0 at the operating point, so the ramps were not in reset there and sat at VDD with the mirror in triode. Discharging them at t = 0 kicked the IREF gate line, which recovers over tens of us through its large gate area. ramp_rst now leaves the d_cosim wrapper inverted and is driven by a kit inverter, so the operating point holds the ramps in reset.
- **Pulse formers set a few ns before their comparator.** At ngspice's default reltol of 1e-3 the transient accepted a Newton solution on the other side of the pulse former's latch. reltol = 1e-4 with Gear integration (signoff's `spice.options`) removed it, at about 20 % more run time.
- **The supply bench never saw a ramp release.** The logic releases the ramps on FC, and the bench held FC low through the lead-in. FC now starts before the first FS rising edge.

## Open

- **Two codes two steps high with the logic as kit cells.** The supply bench at tt read +22.5 mV as 6 and -27.5 mV as 7, both in one of its eight processes, while the same logic in d_cosim converts every case of the convert series at all three corners. The cause has not been found yet. It is on the pending list as conversion_every_code.
- **Untrimmed offset of about 11 mV sigma.** Half the mismatch samples lie beyond the +/-9.5 mV OTRIM range, against a budget of 2.3 mV sigma. The input pair alone gives about 0.5 mV, so the load diodes, floor-current sources, second-stage mirror and degeneration resistors must be budgeted and enlarged. It is on the pending list as offset_trimmed and offset_held.
