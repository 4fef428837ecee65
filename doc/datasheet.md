# shuttersupply_eadc datasheet

shuttersupply_eadc converts the difference between the divided buck output (VINP) and the 0.3 V reference (VINM) into a sign word and a 4-bit magnitude once per FS period (2 us). Both inputs are converted into edge times by two matched ramps of 0.5 V/us, so one LSB (5 mV) is 10 ns of time difference, which the counter sees as two FC periods. The figures below come from the drawn and C-extracted ramp core with the comparators, pulse formers and logic on transistors or in d_cosim, as each row says.

## Operation

When FS rises, ramp_rst falls on the same FREF edge and reaches the core through a release delay of one RC between two kit inverters (3.4 ns at ff_hot, 4.6 ns at tt, 7.3 ns at ss_cold), so the sign detector's clear has ended before a pulse former can set. Each comparator trips when its ramp crosses its input, and its pulse former holds the result until the ramps are reset. The XOR of the two pulses is synchronised into the FC domain and gates the 5-bit counter, which holds at 31. The sign detector latches which pulse came first. When FS falls, the ramps are reset at once, without the release delay, and FC is gated off, so the count is frozen. MAG (count bits 4 to 1) and SIGN are registered at the FREF falling edge in the low half, and DV rises at the following FS rising edge. After reset, DV stays low until the first whole conversion has been registered.

After power-up the bias takes some tens of microseconds to settle: the IREF pin is the mirror's gate line, which the supply ramp lifts and only the 1 uA drawn out of the pin brings down. Until it has settled, words with DV set can be wrong, the zero-error word (SIGN 11, MAG 0) among them, so RST_N must stay low, or the words be discarded, for 60 us after VDD reaches its level. After a 1 us supply ramp from 0 V, with IREF from a sink that draws nothing from an unpowered pin and RST_N released 1 us after the ramp, every word at -42.5 mV was the settled one, with its time difference within 0.1 LSB of the settled value, from the conversion that started 53 us (ss_cold) and 55 us (ff_hot) after the ramp (`signoff sim signoff/eadc.toml startup --corner ss_cold,ff_hot` at commit 1781183, run by hand).

| SIGN | Meaning | MAG |
|---|---|---|
| 01 | VINP above VINM | count[4:1] |
| 10 | VINP below VINM | count[4:1] |
| 11 | both edges within the detector's resolution | count[4:1] |
| 01 or 10 | one edge only and the count at 31 (input beyond the window) | 15 |
| 00 | over-speed: one edge with the count below 31, or no edge | 0 |

## Pins and operating conditions

| Pin | Direction | Function | Conditions |
|---|---|---|---|
| VDD, VSS | supply | one domain for the core and the logic | 1.62 to 1.98 V, -40 to 85 C |
| VINP | input | divided buck output | converted within +/-75 mV of VINM, saturating beyond; 0 to 0.55 V without harm. The figures assume a source of 20 kohm with 1 pF at the pin. |
| VINM | input | 0.3 V reference | as VINP |
| IREF | input | ramp and comparator bias | 1 uA drawn out of the pin by a high-impedance source (10 Gohm in the benches). The pin sits between 0.18 V (ss, -40 C) and 0.70 V (ff, 85 C), and the source must hold 1 uA over that span (mirror_gain deck). |
| FREF | input | conversion clock, FS = FREF / 2 | 1 MHz, 50 % duty, from a kit inverter |
| FC | input | counter clock | 200 MHz, 50 % duty, asynchronous to FREF, running at least through each FS high half |
| RST_N | input | reset, low active | asserted asynchronously, released in step with FREF; after power-up held low until 60 us after VDD reaches its level, or the words until then discarded (see Operation) |
| OTRIM[5:0] | input | offset trim, two's complement, -32 to +31 | static after trim |
| GTRIM[3:0] | input | gain trim, ramp current 0.80 + 0.03 GTRIM uA at IREF = 1 uA | static after trim |
| SIGN[1:0] | output | sign word, see above | registered on FREF falling in the FS low half |
| MAG[3:0] | output | magnitude, saturating at 15 | as SIGN |
| DV | output | word valid | as in the timing table |

## Timing

Times are from the FREF rising edge that raises FS (t = 0). One conversion takes one FS period of 2 us.

| Event | Time | Note |
|---|---|---|
| ramp_rst falls, the sign detector's clear ends | 0 | both on the same FREF edge |
| Ramps start at the core | 3.4 / 4.6 / 7.3 ns (ff_hot / tt / ss_cold) | release delay, at least 2.76 ns after the clear ends (release deck) |
| Comparator edge for an input at 0.3 V | about 660 ns | crossing near 600 ns plus the comparator's delay |
| Last comparator edge, +80 mV | at most 900 ns | 852 to 870 ns over corners (convert bench) |
| FS falls: ramps reset at once, FC gated off, count frozen | 1 us | |
| SIGN and MAG registered | 1.5 us | FREF falling edge |
| DV rises, for the conversion just registered | 2 us | the next FS rising edge |
| DV falls | 2.5 us | next FREF falling edge |
| SIGN and MAG change | 3.5 us | hold for the next conversion |

The word is therefore stable from 1.5 us to 3.5 us, and DV marks the middle of that span. An FS high half cut short gives either the right word or the over-speed word (SIGN 00), as the convert bench's short-FS case checks.

## Trim

The trim codes are set by the production procedure at 27 C and 1.8 V and then held. The procedure counts its conversions against a budget of 24, and a trim that would need a 25th fails before starting it.

OTRIM is first found at GTRIM 7 by bisection of the whole range on the sign word at zero input. The first code that reads equal (SIGN 11) is kept, and where none does, the highest code that reads below. GTRIM starts from a guide at +57.5 mV, an input that never saturates over the corners: two conversions, and up to two more while the code that they point to is still more than 2.5 codes uncertain. Codes are then weighed at +75 mV, one conversion per FC phase, and the first code that reads both +15 and a lower magnitude is kept, because its time difference at 75 mV then lies within half an FC period of 30 periods (1.7 % of the LSB). A code that reads only +15 is slow, so the search moves to higher codes, as far as the guide and the magnitudes read so far point, and the other way for a code that never reads +15. Where two neighbouring codes read +15 at every phase and at none, the one nearer that estimate is kept.

The gain code moves the offset a little, so OTRIM is found again at the new GTRIM by a walk from its first result. The start code is read, and the walk moves one code at a time the way that reading points until the sign changes or a code reads equal. The code that reads equal, or else the one of the last two that reads below, is read again, and a third time when the two readings disagree. It is kept when the median of its readings agrees, and otherwise the walk turns back from it. A code at either end of its range fails the trim.

| Step | Input | Conversions |
|---|---|---|
| OTRIM bisection at GTRIM 7 | 0 mV | 6, fewer on an equal word |
| Guide at GTRIM 7 | +57.5 mV | 2 to 4 |
| GTRIM weighing, each code | +75 mV | 2 to 4 |
| OTRIM walk at the new GTRIM, final code read again | 0 mV | 3 or more |

| Code | Effect |
|---|---|
| OTRIM, -32 to +31 | the VINP comparator's side difference is 2 code + 1 DAC units; a higher code raises the ramp level at which it trips |
| GTRIM, 0 to 15 | ramp current 0.80 + 0.03 GTRIM uA, both ramps |

## Characteristics

Trimmed at 27 C and 1.8 V with each corner's process, then held at the corner's supply and temperature. The converter rows run the drawn, C-extracted ramp core with the comparators and pulse formers on transistors and the logic in d_cosim (trim and convert benches). The supply rows run the routed logic (the stock flow's netlist with its wire capacitance) as C-extracted kit cells as well. Figures are from the CI run at commit bd3f253. Ranges are over the 10 fixed mismatch samples of each corner; the convert bench runs the nominal device.

| Parameter | tt (1.8 V, 27 C) | ss_cold (1.62 V, -40 C) | ff_hot (1.98 V, 85 C) | Limit |
|---|---|---|---|---|
| Codes wrong in the convert series (22 conversions with over-range and short-FS cases) | 0 | 0 | 0 | 0 |
| LSB, 10 ns dV / d(dT) between -67.5 and +67.5 mV | 4.93 mV | 4.93 mV | 4.88 mV | 4.75 to 5.25 mV |
| Last comparator edge after FS rises, +80 mV | 855.8 ns | 851.6 ns | 869.9 ns | 900 ns |
| Untrimmed offset, sigma of 10 samples | 1.61 mV | 1.60 mV | 1.63 mV | stretch: 3 mV |
| Offset right after trim, 10 samples | 0.07 to 0.38 mV | 0.02 to 0.31 mV | 0.09 to 0.35 mV | +/-2 mV |
| Offset held at the corner, 10 samples | 0.07 to 0.38 mV | -0.33 to 0.72 mV | -0.19 to 0.71 mV | +/-3 mV |
| GTRIM chosen by the trim, 10 samples | 6 to 7 | 10 | 2 to 3 | |
| Conversions used by the trim | 15 to 21 | 16 to 21 | 14 to 20 | 24 |
| +80 mV edge in the trim bench, 10 samples | 834.9 to 860.3 ns | 847.6 to 856.4 ns | 842.4 to 873.5 ns | 900 ns (project row 880 ns) |
| Supply current over 16 conversions, every magnitude once, routed logic | 32.76 uA | | | 40 uA (project row 37 uA) |
| Supply current held in reset, FC stopped | 14.43 uA | | | |

The untrimmed offset is about 1.6 mV sigma, so the largest trim of the run is a few mV and every sample trims well inside the OTRIM range. At ff_hot the gain trim at 27 C picks GTRIM 2 or 3, and the six samples at GTRIM 2 give the latest +80 mV edges (865.2 to 873.5 ns), at least 6.5 ns inside the project's 880 ns.

![Trimmed transfer](transfer.png)

The plot shows the core model's transfer at tt at one FC phase (grey) and the words of the transistor convert series at the three corners, against the ideal staircase, with +k drawn at k + 0.5. It was made by `python3 -m eadc.plots doc/transfer.png model=MODEL_CSV tt=LOG ss_cold=LOG ff_hot=LOG` from the model bench's transfer.csv at tt and the convert bench's command.log of each corner, both from the CI run at commit bd3f253. The model runs at the gain code nearest 0.5 V/us and the transistors at their trimmed codes, so the two staircases differ by the gain trim. The convert series allows one step of slack at a code centre. At ff_hot the input of -67.5 mV reads one step beyond the staircase, from the held LSB of 4.88 mV.

## Core model and DNL

The real-number model of the core (rtl/eadc_model.sv) runs around the real eadc_ctrl in ngspice's d_cosim. Per side it carries the ramp's slope for each gain code, its start pedestal, the comparator's delay after the ramp reaches the input and the change of that delay with input level, the OTRIM offsets, and the release delay, but not the coupling of the two comparators through their shared PBIAS. The model bench takes these from block simulations at its own corner (the ramps loaded by their comparators and pulse formers, released through eadc_release, and a comparator's trip per OTRIM code), then sweeps the transfer from -90 to +90 mV in 0.1 mV steps at each of eight FC phases, at the gain code whose slope is nearest 0.5 V/us. DNL is the worst width error of the signed words -14 to +14 against the mean width, over the phases, with a SIGN 11 word counted in the zero code that it borders.

On transistors that coupling moves the closing edge of the count with VINP: when the VINP comparator trips some tens of ns before the VINM comparator, PBIAS has not yet recovered, and the VINM comparator answers up to about 0.7 ns earlier than when both trip together. The FC phases that put a counter edge inside that shift give a code one count (half an LSB) wide and a step back of one code, for example near -15 mV at tt, so the DNL there reaches about half an LSB at tt, ss_cold and ff_hot; no code goes missing. These figures come from the transistor core's edge times at trimmed codes run through the eadc_ctrl RTL with the FC phase in 40 steps, which is not one of the project's benches.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| DNL on the model, worst over eight FC phases | 0.222 LSB | 0.231 LSB | 0.249 LSB | 0.5 LSB |
| Missing codes | 0 | 0 | 0 | 0 |
| DNL on the model at 1.62 V and -40 C with the corner's process; fails with the transistor core's edges | 0.225 LSB | 0.231 LSB | 0.217 LSB | stretch: 0.25 LSB |
| Width of +0 and -0 over the phases | 0.78 to 1.22 LSB | 0.77 to 1.23 LSB | 0.75 to 1.23 LSB | |
| Model against transistors, pulse time difference at 17 inputs from -80 to +80 mV | 0.52 ns | | | 2 ns |

The +0 and -0 codes are 0.75 to 1.23 LSB wide, as the half-period shift of the count threshold intends, and they set the model's DNL at every corner. The model's pulse time difference lies within 0.52 ns of the transistor core's at tt (0.26 mV), from the agree bench at GTRIM 7 and OTRIM 0.

The figures come from the CI run at commit bd3f253 (model and agree benches). The gain code taken is the one whose slope is nearest 0.5 V/us (GTRIM 7, 11 and 3 at tt, ss_cold and ff_hot). doc/model_trim.md records the production trim run on the model over 10 mismatch samples at tt (`make model-trim`): the trim takes 14 to 21 conversions of its 24 and the trimmed offset lies between +0.01 and +0.24 mV, with no missing code. The DNL of the trimmed samples is 0.220 to 0.242 LSB, except sample 2, where one code (+12.5) is 0.49 LSB wide at one FC phase of eight and the DNL reads 0.512 LSB. That sample's other phases stay within 0.23 LSB, and its cause is open in the design notes.

## IREF and FC

The ramp slopes, and so the LSB, scale with IREF, while the trim is set at one value of it. After the trim IREF may therefore move only as far as the LSB and last-edge rows allow. The reference bench trims each corner's nominal device at 27 C and 1.8 V with 1 uA, holds the codes, and runs the convert series at the corner with IREF at 0.95 and 1.05 uA. Its `neighbour` run holds instead the gain code next to the trimmed one on the side of the trim's guide, which the trim also picks for mismatch samples at tt and ff_hot (at ss_cold every sample took GTRIM 10). Interpolated linearly between the two steps, IREF must stay within -2.7 % and +3.7 % of its value at trim, over supply and temperature, which covers the source's own accuracy and drift. The upper end is set by the neighbouring codes: with GTRIM 7 at tt or GTRIM 3 at ff_hot, IREF 5 % high puts the LSB above 5.25 mV, so the nominal codes' upper ends of +6.6 % and more hold only for those codes. At -5 % the LSB falls below 4.75 mV at every corner at the nominal codes, and the +80 mV edge comes 14 ns late at ff_hot.

| IREF after trim | tt | ss_cold | ff_hot |
|---|---|---|---|
| GTRIM of the nominal device's trim | 6 | 10 | 2 |
| 0.95 uA: LSB, last edge at +80 mV | 4.678 mV, 899.9 ns | 4.679 mV, 895.4 ns | 4.638 mV, 914.4 ns |
| 1.05 uA: LSB, last edge at +80 mV | 5.173 mV, 815.9 ns | 5.172 mV, 812.0 ns | 5.127 mV, 829.7 ns |
| IREF within | -3.5 % to +6.6 % | -3.5 % to +6.6 % | -2.7 % to +7.5 % |
| Neighbouring GTRIM, held with OTRIM found again | 7 | | 3 |
| 0.95 uA: LSB, last edge at +80 mV | 4.808 mV, 876.8 ns | | 4.785 mV, 887.7 ns |
| 1.05 uA: LSB, last edge at +80 mV | 5.315 mV, 795.1 ns | | 5.290 mV, 805.4 ns |
| IREF within | -5 % or lower to +3.7 % | | -5 % or lower to +4.2 % |

No word of any series was wrong. A missing IREF and a stopped FC give words with DV set that a controller must not take for a measurement:

| Fault, input | tt | ss_cold | ff_hot |
|---|---|---|---|
| IREF missing, -40 and +40 mV | SIGN 00, MAG 0 | SIGN 00, MAG 0 | SIGN 11, MAG 0 |
| FC stopped (1 kHz), -40 mV | SIGN 10, MAG 0 | SIGN 10, MAG 0 | SIGN 10, MAG 0 |
| FC stopped (1 kHz), +40 mV | SIGN 01, MAG 0 | SIGN 01, MAG 0 | SIGN 01, MAG 0 |

The over-speed word at tt and ss_cold flags a missing IREF, but at ff_hot the word is that of zero error, and a stopped FC reads as an error of the right sign and magnitude 0. Both clocks and the reference must therefore be monitored outside the macro. The figures come from `signoff sim signoff/eadc.toml reference --corner tt,ss_cold,ff_hot` and `signoff sim signoff/eadc.toml fc_stopped --corner tt,ss_cold,ff_hot` at commit 8adc986, and the neighbouring codes' rows from `signoff sim signoff/eadc.toml reference_neighbour --corner tt,ff_hot` at commit 1781183, with the schematic comparators and the C-extracted ramp core.

## Window synchroniser

The window opens on a falling FC edge through a flop in the logic, and both window edges then pass eadc_sync before the window gate's latch. eadc_sync is a hand-written cell beside the logic with two rising-edge flops and an asynchronous clear, built from lvt latches because the kit's flops regenerate with time constants of 2.6 to 3.6 ns at ss_cold. With FC at 200 MHz and one window a conversion, the MTBF at ss_cold is far above the 1e10 s that the project asks for. A failure can corrupt the count of one conversion.

| Figure | tt | ss_cold |
|---|---|---|
| eadc_sync latch time constant, master and slave | 39.5 and 40.1 ps | 65.7 and 66.8 ps |
| Window gate latch time constant (dlclkp_1) | 63.5 ps | 2.26 ns |
| Opening flop master time constant (dfrtn_1) | 78.1 ps | 2.62 ns |
| MTBF, closing edge | 2.9e89 s | 9.6e45 s |
| MTBF, opening edge | 4.4e95 s | 3.1e45 s |
| One-flop estimate, closing and opening edge | 2.7e96 and 8.5e109 s | 1.1e53 and 2.3e58 s |

The figures come from `signoff sim signoff/eadc.toml sync_resolution --corner ss_cold,tt` on eadc_sync's schematic and C-extracted kit cells, and the design notes give the method.

## Block figures

These come from the block decks. The comparator, release and ramp rows are project rows of signoff/eadc.toml and come from the same CI run. The mirror, switch and pulse former figures come from `signoff sim signoff/blocks/eadc.toml mirror_gain tgate pulse_release --corner tt,ss_cold,ff_hot`.

| Figure | tt | ss_cold | ff_hot | Deck |
|---|---|---|---|---|
| Comparator delay at 0.5 V/us, VIN = 0.3 V, ns | 56.7 | 54.2 | 57.9 | comp_delay |
| Comparator supply current, uA | 4.66 | 4.38 | 4.73 | comp_delay |
| Comparator load on the ramp below its crossing, fF | 57.4 | 46.7 | 69.8 | comp_delay |
| Comparator tail after over before its crossing | 0.995 | 0.967 | 0.996 | comp_delay |
| Largest trim step at -40 and 85 C, mV | 0.26, 0.34 | 0.28, 0.36 | 0.28, 0.36 | comp_otrim |
| Trim range against code 0 at -40 C, mV | -8.1 to 7.8 | -7.7 to 7.5 | -8.4 to 8.2 | comp_otrim |
| Ramp release after the end of the clear, ns | 3.70 | 5.67 | 2.76 | release |
| Release delay, ns | 4.6 | 7.3 | 3.4 | release |
| GTRIM needed for 0.5 V/us at the corner (real comparators as load) | 7.45 | 11.25 | 3.72 | ramps |
| GTRIM that puts +75 mV at 150 ns, 27 C and 1.8 V with the corner's process | 6.53 | 10.59 | 2.71 | ramps |
| Ramp current at GTRIM 0, 7, 15 (uA at IREF = 1 uA) | 0.800, 1.010, 1.250 | 0.800, 1.009, 1.248 | 0.800, 1.011, 1.252 | mirror_gain |
| Reset switch on-resistance, kohm | 2.25 | 2.05 | 2.37 | tgate |
| Reset switch leakage at 0.66 V, nA | 0.0004 | 0.0003 | 0.0039 | tgate |
| Pulse former, release to Q with the comparator high, ns | 0.18 | 0.28 | 0.13 | pulse_release |

The offset of two comparators on one ramp is 1.40 mV sigma over 30 samples at tt (`signoff sim signoff/eadc.toml comp_pair --corner tt --samples 30`, run by hand), and the design notes give each device group's share.

![Layout of the ramp core](eadc_ramps_layout.png)

The ramp core (eadc_ramps) is 151 by 136 um. Its mirror outputs and gain legs sit in a common-centroid array with dummies at its ends, the eight MIM units of both ramps in a checkerboard inside a ring of dummy units on met3 to met5, and the two reset switches mirrored about the array's axis. `signoff run signoff/ramps.toml` passes DRC, LVS and the ramp mismatch row on its extracted netlist (10 samples at tt between -0.252 % and +0.200 % against +/-0.75 %, CI run at bd3f253).
