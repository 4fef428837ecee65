# shuttersupply_eadc

shuttersupply_eadc is a hard macro on SKY130 (sky130A): the trimmed, low-offset error ADC of the digitally controlled buck converter that supplies the pixel array of a CMOS image sensor. It compares the divided buck output (VINP) with the 0.3 V reference (VINM) once every 2 us and returns a sign word and a saturating 4-bit magnitude with a 5 mV LSB over +/-80 mV. Regulation error is this ADC's offset scaled by the divider, so offset after trim is the figure the design is built around.

Two matched ramps start from ground when FS rises and climb at 0.5 V/us. Each ramp has its own comparator, which trips when the ramp crosses its input, so the difference of the two edge times is 2 ns per mV. Everything common to both sides cancels in that difference. The XOR of the two pulse-former outputs opens a window in which a counter clocked by FC (200 MHz) counts two counts per LSB, and a three-state sign detector records which edge came first. Offset is trimmed by steering currents in one comparator's first-stage load (OTRIM), and gain by binary legs of the ramp current mirror (GTRIM).

```
        IREF  GTRIM[3:0]                        OTRIM[5:0]
          |      |                                  |
     +----v------v-----+  irp  +------+ rampp  +----v-----+ cmpp +----------+ pulsep
     | eadc_mirror     |------>| TG+C |------->| eadc_comp|----->|eadc_pulse|------+
     | PMOS mirror,    |       +------+  VINP ->|          |      +----------+      |
     | lvt cascodes,   |  irm  +------+ rampm  +----------+ cmpm +----------+ pulsem|
     | gain legs       |------>| TG+C |------->| eadc_comp|----->|eadc_pulse|---+  |
     +-----------------+       +------+  VINM ->| (code 0) |      +----------+   |  |
              eadc_ramps               ^        +----------+            ^       |  |
                                       | ramp_rst                       |       v  v
     FREF, FC, RST_N ----------------> eadc_ctrl (SystemVerilog on sky130_fd_sc_hd) ---> MAG[3:0], SIGN[1:0], DV
```

## Results

Every figure is from the schematic (junction areas and estimated wire loads; the core is not drawn yet). "convert X" is `signoff sim signoff/eadc.toml convert --corner X`, and likewise for the other benches; `--samples 0` drops mismatch. CI's `signoff run` repeats them on every landing.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| conversion (code_errors) | 0 | 0 | 0 | 0 | convert | met |
| lsb_mv after gain trim | 4.75 to 5.25 | 4.80 | 4.83 | 4.90 | convert | met |
| last_edge_ns at +80 mV | at most 900 | 877 | 876 | 862 | convert | met |
| offset_trimmed_mv, nominal device | +/-2 | -0.006 | -0.005 | | trim --samples 0 | met on the nominal device |
| offset_trimmed_mv, 10 samples | +/-2 | 5 of 10 fail the trim | 5 of 10 fail | 7 of 10 fail | trim | pending: untrimmed offset beyond the trim range |
| offset_held_mv, 10 samples | +/-3 | 5 trimmed samples within 0.32 mV | 5 within 0.77 mV | 3 within 1.09 mV | trim | pending with the trim |
| offset_untrimmed_mv sigma (stretch) | at most 3 | about 11 | | | trim | not met |
| conversion_every_code (code_errors) | 0 | 2 (22.5 and -27.5 mV read two steps high) | | | supply | pending: cause not found yet |
| supply_current idd_ua | at most 40 | 34.8 | | | supply | 34.8_STATUS |
| dnl, missing_codes, model_agreement | | | | | model, agree | pending: the model is not built yet |
| logic_bench, logic_reset, flow rows | | | | | logic, flow | pending: not built yet |

CPU seconds per conversion: about 4.3 to 4.8 for the core with the logic in d_cosim (convert at ss_cold and ff_hot, one ngspice thread), and about 680 for the whole circuit with the logic as C-extracted kit cells (supply). The production trim uses 28 conversions. The last CI run (`bash .ci/run` on a clean clone) took 38.5 minutes on 8 cores and 292 CPU-minutes, most of them in the supply bench.

## Running it

The project needs ngspice 45 (with its shared library and d_cosim), Yosys with read_slang, Verilator, Icarus Verilog, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list (signoff/pending).

Build everything and sign off every configuration, as CI does:

```
bash .ci/run
```

Run the tests:

```
make test
```

While designing, one bench runs at one corner with `signoff sim signoff/eadc.toml BENCH --corner tt` (add `--samples 0` to skip mismatch).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| VINP, VINM | input | divided buck output and 0.3 V reference |
| IREF | input | 1 uA drawn out of the pin; the pin sits between 0.18 V (ss, -40 C) and 0.70 V (ff, 85 C) |
| FREF | input | 1 MHz; FS = FREF / 2 |
| FC | input | 200 MHz counter clock, asynchronous to FREF |
| RST_N | input | asynchronous reset, released in step with FREF |
| OTRIM[5:0] | input | offset trim, two's complement, -32 to +31 |
| GTRIM[3:0] | input | gain trim, ramp current 0.80 + 0.03 GTRIM uA |
| MAG[3:0] | output | magnitude, saturating at 15 |
| SIGN[1:0] | output | 01 VINP above VINM, 10 below, 11 equal, 00 over-speed |
| DV | output | rises at the FS rising edge, falls at the next FREF falling edge |

## Layout of the project

| Folder | Content |
|---|---|
| spice/ | one block a file: eadc_mirror, eadc_tgate, eadc_comp, eadc_pulse (leaf blocks), eadc_ramps, eadc_core, eadc_top |
| rtl/, tb/, mk/ | eadc_ctrl, its d_cosim wrapper, the Icarus testbench and their build rules |
| benches/ | block decks for signoff sim |
| eadc/ | sizing scripts, the ngspice session driver, measurements, the production trim and the trim, convert and supply benches |
| signoff/ | eadc.toml, the locked eadc.limits.toml and the pending list |
| tests/ | pytest; cases/ holds inputs written here |
| doc/ | datasheet, design review table, design notes |
