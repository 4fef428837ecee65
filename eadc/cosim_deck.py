"""Deck of the transistor core with eadc_ctrl in d_cosim and FC as a digital clock."""

import shutil

from .session import SimulationError
from .tester import ROOT, WORD_NODES, ConversionBench, corner_header, level_includes, sources

COSIM_LIBRARY = ROOT / "build/rtl/eadc_ctrl_cosim.so"
FC_HZ = 200e6 * (1 + 1 / 1600)   # FC phase steps a quarter period each conversion
LEVELS = ["eadc_ramps", "eadc_core"]


def deck_text(models, netlist, edge_count, fc_hz, supply, library, power_up=None):
    return f"""eadc core with eadc_ctrl in d_cosim
.include "{models}"
.include "{netlist}"
{level_includes(netlist, LEVELS)}
.param supply={supply:.6g}
.option temp=27 klu

{sources(edge_count, fref_drivers=False, power_up=power_up)}
xcore VDD 0 IREF gt0 gt1 gt2 gt3 ot0 ot1 ot2 ot3 ot4 ot5 vinp vinm rst pulsep pulsem eadc_core

* logic inputs
xloadp pulsep 0 0 VDD VDD pulsep_cell sky130_fd_sc_hd__buf_1
xloadm pulsem 0 0 VDD VDD pulsem_cell sky130_fd_sc_hd__buf_1
apulses [pulsem_cell pulsep_cell] [pulsem_d pulsep_d] to_digital
afref [fref] [fref_d] to_digital
arstn [rstn_source] [rstn_d] to_digital

* FC as a digital clock
vfc_control fc_control 0 dc 0
afc fc_control fc_d fc_clock
.model fc_clock d_osc cntl_array=[-1 1] freq_array=[{fc_hz:.12g} {fc_hz:.12g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12

actrl [pulsem_d pulsep_d rstn_d fc_d fref_d] [rst_bar_d dv_d sign1_d sign0_d mag3_d mag2_d mag1_d mag0_d] ctrl
.model ctrl d_cosim simulation="{library}" delay=1e-10

* logic outputs
* ramp_rst leaves the logic inverted and is driven by a kit inverter, so the ramps are held in reset
* at the operating point, as after power-up
arst [rst_bar_d] [rst_bar_logic] to_analog
aout [dv_d sign1_d sign0_d mag3_d mag2_d mag1_d mag0_d] [dv sign1 sign0 mag3 mag2 mag1 mag0] to_analog
xrst rst_bar_logic 0 0 VDD VDD rst sky130_fd_sc_hd__inv_2
{chr(10).join(f"rload_{node} {node} 0 1meg" for node in ["dv", *WORD_NODES])}

.model to_digital adc_bridge in_low={{supply/2}} in_high={{supply/2}} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={{supply}} t_rise=100p t_fall=100p

.save v(pulsep) v(pulsem) v(rst) v(dv) {" ".join(f"v({node})" for node in WORD_NODES)}{"" if power_up is None else " v(iref)"}
.end
"""


def core_bench(environment, conversions, fc_hz=FC_HZ):
    """The transistor core with the logic in d_cosim, in the bench's own folder."""
    folder = environment.folder
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM_LIBRARY.exists():
        raise SimulationError(f"{COSIM_LIBRARY} is missing: run make first")
    edge_count = 4 * conversions + 16
    models = corner_header(environment, folder)
    loads = []

    def write_deck(supply, power_up=None):
        # The Verilator shim keeps its last outputs in static memory, and a later circuit would see no
        # event for an output that starts where the old one stopped. A fresh copy loads fresh statics.
        library = folder / f"eadc_ctrl_cosim_{len(loads)}.so"
        shutil.copyfile(COSIM_LIBRARY, library)
        deck = folder / f"core_{len(loads)}.sp"
        deck.write_text(deck_text(models, environment.netlist, edge_count, fc_hz, supply, library, power_up))
        loads.append(deck)
        return deck

    return ConversionBench(folder, write_deck, edge_count)
