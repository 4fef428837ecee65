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

Every row of the specification is built and met, stretch rows included, the DNL rows on the core model where the specification binds them, and `signoff run signoff/eadc.toml` ends in SIGNOFF PASS with all three planted faults caught. The model leaves out the comparators' coupling through their shared bias line: with the transistor core's edge times the DNL reaches about half an LSB, so the stretch DNL row fails on transistors at all three processes (doc/datasheet.md, Core model and DNL). The figures come from the CI run on a clean clone at commit bd3f253 (`bash .ci/run` with an empty HOME, 44 minutes on 8 cores), which runs `signoff run signoff/eadc.toml` with the matched core drawn and C-extracted and the comparators, pulse formers, release and synchroniser as schematics. Rows with samples hold over the 10 fixed mismatch samples of each corner, and the table gives the worst sample. The detail is in doc/datasheet.md.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| conversion: code_errors of the convert series | 0 | 0 | 0 | 0 | convert |
| lsb_mv after the gain trim | 4.75 to 5.25 | 4.93 | 4.93 | 4.88 | convert |
| last_edge_ns at +80 mV | at most 900 | 855.8 | 851.6 | 869.9 | convert |
| offset_trimmed_mv, worst of 10 | +/-2 | 0.378 | 0.314 | 0.349 | trim |
| offset_held_mv, worst of 10 | +/-3 | 0.379 | 0.717 | 0.709 | trim |
| offset_untrimmed_mv sigma of 10 (stretch) | at most 3 | 1.61 | | | trim |
| conversion_every_code: code_errors, routed logic | 0 | 0 | | | supply |
| supply_current: idd_ua, routed logic | at most 40 | 32.76 (14.43 held in reset) | | | supply |
| dnl, LSB, worst of eight FC phases, model | at most 0.5 | 0.222 | 0.231 | 0.249 | model |
| missing_codes | 0 | 0 | 0 | 0 | model |
| dnl_cold, LSB, at 1.62 V and -40 C (stretch), model; fails with the transistor core's edges | at most 0.25 | 0.225 | 0.231 | 0.217 | model |
| model_agreement: time_error_ns | at most 2 | 0.524 | | | agree |
| logic_bench: failures | 0 | 0 | | | logic |
| logic_reset: unknown_outputs | 0 | 0 | | | logic |
| flow_violations (route, antenna, DRC) | 0 | 0 | | | flow |
| setup_slack_slow / _fast, ns | at least 0 | 0.753 / 1.801 | | | flow |
| hold_slack_slow / _fast, ns | at least 0 | 0.630 / 0.183 | | | flow |
| trim_conversions (project row) | at most 24 | 15 to 21 | 16 to 21 | 14 to 20 | trim |
| trim_last_edge, ns, +80 mV of every trim sample (project row) | at most 880 | 860.3 | 856.4 | 873.5 | trim |
| comp_trim_step, mV, at -40 and 85 C (project row) | at most 0.4 | 0.34 | 0.36 | 0.361 | comp_otrim |
| comp_trim_range_low and _high, mV, at -40 C (project rows) | beyond -6.5 and +6.5 | -8.08 / +7.82 | -7.75 / +7.46 | -8.44 / +8.21 | comp_otrim |
| comp_trim_monotonic (project row) | 0 | 0 | 0 | 0 | comp_otrim |
| comp_delay, ns (project row) | at most 60 | 56.7 | 54.2 | 57.9 | comp_delay |
| comp_current, uA (project row) | at most 6 | 4.66 | 4.38 | 4.73 | comp_delay |
| comp_ramp_load, fF below the crossing (project row) | at most 80 | 57.4 | 46.7 | 69.8 | comp_delay |
| comp_tail_hold, tail after over before the crossing (project row) | at least 0.9 | 0.995 | 0.967 | 0.996 | comp_delay |
| release_margin, ns (project row) | at least 2 | 3.70 | 5.67 | 2.76 | release |
| gain_code_margin, codes at the corner (project row) | at least 2.5 | 7.45 | 3.75 | 3.72 | ramps |
| gain_code_margin_trim, codes at 27 C and 1.8 V (project row) | at least 2.5 | 6.53 | 4.41 | 2.71 | ramps |
| sync_mtbf_close and _open, s (project rows) | at least 1e10 | | 9.6e45 / 3.1e45 | | sync_resolution |
| supply_current_typical, uA (project row) | at most 37 | 32.76 | | | supply |

The dnl_cold column gives each corner's process at 1.62 V and -40 C. The flow rows are corner-free: the flow times its own slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate. The sync rows run at ss_cold only, where the latches regenerate slowest, and the supply rows at tt only. The comp_otrim range rows hold at 85 C with more room (beyond -10.4 and +10.0 mV).

Two design items stay open and are written down in doc/design_notes.md (Open). With RAMP at 0 V at ff_hot the comparator's ramp-side cascode is still in triode, though its pair is not and the ramp load meets its row. A missing IREF reads the word of zero error at ff_hot. The production trim meets the specification on the behavioural converter with up to 0.5 mV rms of decision noise but not with 1 mV rms (tests/test_trim.py, listed as an expected failure).

### Supply budget

The supply bench runs the whole macro with the logic as the stock flow's routed netlist (`make routed`), its clock tree, port buffers and tie cells as C-extracted kit cells, eadc_sync as a schematic, and each routed net's wire capacitance as one capacitor. At tt it draws 32.76 uA over the 16 conversions and 14.43 uA held in reset with FC stopped, so the conversion itself adds about 18.3 uA, most of it the comparators (4.7 uA each) and FC in the high half (10.8 pC in the first 400 ns of it). With the kit's flops as the window synchroniser it drew 34.95 uA, and with eadc_sync 32.70 uA before the comparator repair (`signoff sim signoff/eadc.toml supply --corner tt`, run by hand).

### CI cost

CPU-minutes of the CI run at bd3f253, each bench summed over its runs (`python3 -m eadc.ci_cost`). A command bench's figure is the CPU time it prints itself. A deck's figure is its wall time, which reads high when the machine is oversubscribed, as it is while signoff runs its benches side by side.

| Bench | Runs | CPU-minutes |
|---|---|---|
| supply, routed logic | 1 (six processes) | 96.2 |
| trim | 30 | 58.7 |
| comp_otrim | 6 | 21.0 |
| planted fault on comp_trim_monotonic (comp_otrim) | 6 | 16.1 |
| model | 6 | 11.1 |
| convert | 3 | 10.2 |
| sync_resolution | 1 | 6.7 |
| ramps | 6 | 5.6 |
| agree and its planted fault | 8 | 5.1 |
| release, comp_delay | 6 | 2.3 |
| flow (DRC and STA of the flow run by `make routed`) | 1 | 0.4 |
| logic and its planted fault | 2 | 0.0 |
| ramps.toml (DRC, LVS, extraction, ramps_match and its planted fault) | 14 | 0.5 |
| all benches | | 234.0 |
| whole of .ci/run, bash `times` user and system | | 227.9 |

The whole run took 226 CPU-minutes of user time and 1.9 of system time, 44 minutes on 8 cores while another simulation shared the machine. That is about 14 % over the 200 CPU-minutes that CI is held to, so that it fits the 120-minute limit on a 2-core machine (about 114 minutes there). Against the run at 46c3774 (188 CPU-minutes) the synchroniser bench adds 6.7, the rows at the trim condition 1.1, the supply bench 8.6, and the comparator's trim deck and its fault read about 20 higher, most of it from the deck's wall time on the shared machine. The levers of the plan's run-time section are not taken yet, so this stays open.

## Getting started

The project needs ngspice 45 (with its shared library, d_cosim and the headers of its co-simulation interface), Yosys with read_slang, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages of requirements.txt, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list (signoff/pending).

Set up, build everything and sign off every configuration, as CI does:

```
bash .ci/run
```

Run the tests:

```
make test
```

While designing, `make` builds the logic, the core model's d_cosim library, the routed logic (`make routed` runs the stock flow), the sizing tables, the layout and its extracted netlist, and one bench runs at one corner with `signoff sim`. For example `signoff sim signoff/eadc.toml comp_delay --corner tt` prints delay_ns near 57 and idd_ua near 4.7 in about 15 seconds. The decks of single blocks with each block as its own cell, and the corner crossings, are in signoff/blocks/eadc.toml. `make model-trim` runs the production trim on the core model over 10 mismatch samples and rewrites doc/model_trim.md.

## Pins

The pins, their operating conditions and the conversion's timing are in doc/datasheet.md.

## Layout of the project

| Folder | Content |
|---|---|
| spice/ | one block a file: eadc_mirror, eadc_tgate, eadc_comp, eadc_pulse, eadc_release, eadc_ramps (the drawn core), eadc_core, eadc_sync (the window synchroniser), eadc_top |
| layout/ | the gdstk script that draws eadc_ramps, its picture, and the merge of parallel fingers in its extracted netlist |
| rtl/, tb/, mk/ | eadc_ctrl, eadc_sync's behavioural view, the real-number core model, their d_cosim wrappers and the model's d_cosim shim, the Icarus testbench and their build rules |
| flow/ | eadc_ctrl's configuration, constraints and scripts for the stock OpenROAD flow |
| benches/ | block decks for signoff sim |
| eadc/ | sizing scripts, the ngspice session driver, measurements, the production trim, the model's runner and the trim, convert, reference, start-up, supply, synchroniser, model, agree, logic and flow benches |
| signoff/ | eadc.toml (the macro), ramps.toml (the drawn core alone), the locked eadc.limits.toml, the pending list, and blocks/ for block decks run by hand |
| tests/ | pytest; cases/ holds inputs written here |
| doc/ | datasheet, design review table, design notes |
