# shuttersupply_eadc datasheet

shuttersupply_eadc converts the difference between the divided buck output (VINP) and the 0.3 V reference (VINM) into a sign word and a 4-bit magnitude once per FS period (2 us). Both inputs are converted into edge times by two matched ramps of 0.5 V/us, so one LSB (5 mV) is 10 ns of time difference, which the counter sees as two FC periods. Every figure below comes from the schematic with junction areas and estimated wire loads; no layout has been extracted yet.

## Operation

When FS rises, the logic releases both ramps on the next falling FC edge. Each comparator trips when its ramp crosses its input, and its pulse former holds the result until the ramps are reset. The XOR of the two pulses is synchronised into the FC domain and gates the 5-bit counter, which holds at 31. The sign detector latches which pulse came first. When FS falls, the ramps are reset and FC is gated off, so the count is frozen. MAG (count bits 4 to 1) and SIGN are registered at the FREF falling edge in the low half, and DV rises at the following FS rising edge.

| SIGN | Meaning | MAG |
|---|---|---|
| 01 | VINP above VINM | count[4:1] |
| 10 | VINP below VINM | count[4:1] |
| 11 | both edges within the detector's resolution | count[4:1] |
| 01 or 10 | one edge only and the count at 31 (input beyond the window) | 15 |
| 00 | over-speed: one edge with the count below 31, or no edge | 0 |

## Trim

The trim codes are set by the production procedure at 27 C and 1.8 V and then held. OTRIM is found by a binary search on the sign word at zero input (6 conversions). GTRIM is searched on the fraction of conversions at +75 mV that read +15, four conversions a code, and the code nearer one half is kept. The offset search then runs again, because the gain code moves the offset. A code that ends at either end of its range fails the trim. At tt the procedure takes 28 conversions.

| Code | Effect |
|---|---|
| OTRIM, -32 to +31 | the VINP comparator's side difference is 2 code + 1 DAC units; a higher code raises the ramp level at which it trips |
| GTRIM, 0 to 15 | ramp current 0.80 + 0.03 GTRIM uA, both ramps |

## Characteristics

Trimmed at 27 C and 1.8 V, then held at each corner's supply and temperature (convert and trim benches, schematic, nominal devices unless a sample count is given).

| Parameter | tt (1.8 V, 27 C) | ss_cold (1.62 V, -40 C) | ff_hot (1.98 V, 85 C) | Limit |
|---|---|---|---|---|
| Codes wrong in the convert series (22 conversions with over-range and short-FS cases) | 0 | 0 | 0 | 0 |
| LSB, 10 ns dV / d(dT) between -67.5 and +67.5 mV | 4.80 mV | 4.83 mV | 4.90 mV | 4.75 to 5.25 mV |
| Last comparator edge after FS rises, +80 mV | 877 ns | 876 ns | 862 ns | 900 ns |
| GTRIM chosen by the trim | 4 | 8 | | |
| Offset after trim, nominal device | -0.006 mV | -0.005 mV | | +/-2 mV |
| Untrimmed offset over 10 samples | -8.9 to +6.9 mV in the 5 that trim, beyond +/-9.5 mV in the others | | | stretch: 3 mV sigma |
| Offset after trim, the 5 samples that trim | 0.04 to 0.32 mV | | | +/-2 mV |
| Supply current over 16 conversions, every magnitude once | SUPPLY_IDD | | | 40 uA |
| Supply current held in reset, FC stopped | SUPPLY_IDLE | | | |

Half the mismatch samples cannot be trimmed, because the comparator's untrimmed offset (about 7 mV sigma) is far over the 2.3 mV budget and beyond the OTRIM range. Offset after trim is therefore not yet met over the mismatch run.

## Block figures

These come from the block decks, run with `signoff sim signoff/eadc.toml BENCH --corner CORNER`.

| Figure | tt | ss_cold | ff_hot | Deck |
|---|---|---|---|---|
| Ramp slope at GTRIM 7, V/us | 0.506 | 0.452 | 0.570 | ramps |
| GTRIM for 0.5 V/us (ramp deck, 0.1 pF comparator stand-in) | 6.6 | 10.6 | 2.6 | ramps |
| Reset pedestal, mV | 2.2 | 2.0 | 2.3 | ramps |
| Ramp current mismatch at GTRIM 7, sigma over 10 samples | 0.14 % | | | mirror_gain --samples 10 |
| Reset switch on-resistance, kohm | 2.25 | 2.05 | 2.37 | tgate |
| Reset switch leakage at 0.66 V, nA | 0.0004 | 0.0003 | 0.0039 | tgate |
| Comparator delay at 0.5 V/us, ns | 61.6 | 66.6 | 58.0 | comp_delay |
| Comparator supply current, uA | 5.24 | 4.82 | 5.58 | comp_delay |
| Comparator load on the ramp node, fF | 158 | 157 | 165 | comp_delay |
| Trim step, mV (largest) | 0.278 | 0.410 | 0.294 | comp_otrim |
| Trim range, mV | -7.4 to 10.0 | -6.3 to 11.3 | -8.2 to 8.9 | comp_otrim |
| Tail current drop from 0.2 to 0.38 V input | 0.8 % | 1.6 % | 0.6 % | comp_headroom |
| Pulse former, release to Q with the comparator high, ns | 0.18 | 0.28 | 0.13 | pulse_release |
