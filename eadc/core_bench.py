"""The transistor core with eadc_ctrl in d_cosim, converted one conversion at a time in one ngspice session."""

import dataclasses
import os
import shutil
import time as clock
from pathlib import Path

from . import measure
from .session import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
COSIM_LIBRARY = ROOT / "build/rtl/eadc_ctrl_cosim.so"
FREF_HALF_S = 500e-9
FC_HZ = 200e6 * (1 + 1 / 1600)   # FC phase steps a quarter period each conversion
RELEASE_S = 700e-9
SETTLE_S = 100e-9
SHORT_FIRST_EDGE = 48
SHORT_HALF_S = 350e-9
RESISTOR = "w=1 l=60.5"   # 20 kohm of res_high_po at tt
TRIM_PINS = [f"ot{bit}" for bit in range(6)] + [f"gt{bit}" for bit in range(4)]
WORD_NODES = ["sign1", "sign0", "mag3", "mag2", "mag1", "mag0"]


@dataclasses.dataclass
class Conversion:
    vinp: float
    vinm: float
    start_s: float
    edge_plus_s: float
    edge_minus_s: float
    sign: str
    magnitude: int
    data_valid: bool = False

    @property
    def dt_s(self):
        return measure.time_difference(self.edge_plus_s, self.edge_minus_s)

    @property
    def last_edge_s(self):
        edges = [edge for edge in (self.edge_plus_s, self.edge_minus_s) if edge is not None]
        return max(edges) - self.start_s if edges else None


def fref_edges(count, short=False):
    """FREF edge times from t = 0 (low). The short plan cuts five half periods to 350 ns, so that
    one FS high half is 700 ns whichever FREF edge the divider started on."""
    edges, now = [], FREF_HALF_S / 2
    for index in range(count):
        edges.append(now)
        now += SHORT_HALF_S if short and SHORT_FIRST_EDGE <= index < SHORT_FIRST_EDGE + 5 else FREF_HALF_S
    return edges


def pwl(edges, rise_s=0.5e-9):
    points, level = ["0 0"], 0
    for edge in edges:
        points += [f"{edge:.12g} {level}", f"{edge + rise_s:.12g} {1 - level}"]
        level = 1 - level
    return " ".join(points)


def corner_header(folder):
    """signoff's header less its temperature, which the procedure sets with 'option temp' as it goes."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = Path(folder, "models.spice")
    path.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith(".temp")) + "\n")
    return path


def sources(edge_count, driver_supply="VDD"):
    """Supply, IREF, inputs through their source impedance, trim pins and FREF, shared by every deck.
    FREF has a regular plan and one with a short FS high half, and fselect picks one per transient."""
    regular, short = fref_edges(edge_count), fref_edges(edge_count, short=True)
    trims = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in TRIM_PINS)
    return f"""vsupply VDD 0 dc {{supply}}
iref IREF 0 dc 1u

* inputs through the source impedance
vvinp vinp_source 0 dc 0.3
xrinp vinp_source vinp 0 sky130_fd_pr__res_high_po {RESISTOR}
cinp vinp 0 1p
vvinm vinm_source 0 dc 0.3
xrinm vinm_source vinm 0 sky130_fd_pr__res_high_po {RESISTOR}
cinm vinm 0 1p

* trim pins
{trims}

* FREF through two inverters
vfref_regular fref_regular 0 pwl({pwl(regular)})
vfref_short fref_short 0 pwl({pwl(short)})
vfselect fselect 0 dc 0
bfref fref_source 0 v = {{supply}} * (v(fselect) > 0.5 ? v(fref_short) : v(fref_regular))
xfref1 fref_source 0 0 {driver_supply} {driver_supply} fref_bar sky130_fd_sc_hd__inv_2
xfref2 fref_bar 0 0 {driver_supply} {driver_supply} fref sky130_fd_sc_hd__inv_2

vrstn rstn_source 0 pwl(0 0 {RELEASE_S:.9g} 0 {RELEASE_S + 1e-9:.9g} {{supply}})
"""


def deck_text(models, netlist, edge_count, fc_hz, supply, library):
    return f"""eadc core with eadc_ctrl in d_cosim
.include "{models}"
.include "{netlist}"
.include "{ROOT}/spice/eadc_ramps.sp"
.include "{ROOT}/spice/eadc_core.sp"
.param supply={supply:.6g}
.option temp=27

{sources(edge_count)}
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
.model ctrl d_cosim simulation="./{library}" delay=1e-10

* logic outputs
* ramp_rst leaves the logic inverted and is driven by a kit inverter, so the ramps are held in reset
* at the operating point, as after power-up
arst [rst_bar_d] [rst_bar_logic] to_analog
aout [dv_d sign1_d sign0_d mag3_d mag2_d mag1_d mag0_d] [dv sign1 sign0 mag3 mag2 mag1 mag0] to_analog
xrst rst_bar_logic 0 0 VDD VDD rst sky130_fd_sc_hd__inv_2
{chr(10).join(f"rload_{node} {node} 0 1meg" for node in ["dv", *WORD_NODES])}

.model to_digital adc_bridge in_low={{supply/2}} in_high={{supply/2}} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={{supply}} t_rise=100p t_fall=100p

.save v(pulsep) v(pulsem) v(rst) v(dv) {" ".join(f"v({node})" for node in WORD_NODES)}
.end
"""


class ConversionBench:
    """Converts one conversion at a time. Node names are those of the deck's top level."""

    pulse_nodes = ("pulsep", "pulsem")
    reset_node = "rst"
    step_s = 5e-9
    lead_in_s = 4.5e-6
    # measure the conversion that the lead-in has just begun, with the inputs given to start
    first_in_lead_in = False

    def __init__(self, folder, write_deck, edge_count):
        self.folder = Path(folder)
        self.write_deck, self.edge_count = write_deck, edge_count
        os.chdir(self.folder)
        self.session = Session(self.folder / "ngspice.log")
        self.loaded = False
        self.conversions, self.cpu_s, self.vdd = [], 0.0, 1.8
        self.codes = {"otrim": 0, "gtrim": 7}

    # pins

    def set_trim(self, otrim, gtrim):
        if not -32 <= otrim <= 31 or not 0 <= gtrim <= 15:
            raise ValueError(f"trim codes out of range: OTRIM {otrim}, GTRIM {gtrim}")
        self.codes = {"otrim": otrim, "gtrim": gtrim}
        for bit in range(6):
            self.session.command(f"alter vot{bit} dc={self.vdd if (otrim & 63) >> bit & 1 else 0}")
        for bit in range(4):
            self.session.command(f"alter vgt{bit} dc={self.vdd if gtrim >> bit & 1 else 0}")

    def set_inputs(self, vinp, vinm):
        self.session.command(f"alter vvinp dc={vinp:.9g}")
        self.session.command(f"alter vvinm dc={vinm:.9g}")
        self.inputs = (vinp, vinm)

    # transients

    def start(self, vdd, temp, short_plan=False, inputs=(0.3, 0.3)):
        """Begin a transient at this supply and temperature, held in reset until RST_N is released.
        The circuit is read in again for each transient, because d_cosim keeps its logic state across
        ngspice's reset. The same deck and seed draw the same mismatch sample."""
        self.vdd = vdd
        if self.loaded:
            self.session.command("remcirc")
        self.session.load(self.write_deck(vdd))
        self.loaded = True
        self.session.command(f"option temp={temp:.6g}")
        self.session.command(f"alter vfselect dc={1 if short_plan else 0}")
        self.set_trim(**self.codes)
        self.set_inputs(*inputs)
        self.session.new_transient()
        self.edges = fref_edges(self.edge_count, short_plan)
        self._run(RELEASE_S + self.lead_in_s)
        falls = measure.crossings(self.time, self.session.vector(self.reset_node), vdd / 2, rising=False)
        falls = [fall for fall in falls if fall > RELEASE_S]
        if not falls:
            raise SimulationError("ramp_rst never fell after RST_N was released")
        self.fs_index = max(index for index, edge in enumerate(self.edges) if edge < falls[-1])
        if not self.first_in_lead_in:
            while self.edges[self.fs_index] < self.session.stopped_at + SETTLE_S:
                self.fs_index += 4

    def _run(self, until):
        used = clock.process_time()
        self.session.run_until(until, step_s=self.step_s, limit_s=self.edges[-1])
        self.cpu_s += clock.process_time() - used
        self.time = self.session.vector("time")

    def convert(self, vinp, vinm):
        """One conversion of the inputs at the next FS rising edge. The word is read just before the next one."""
        start, fall, following = (self.edges[self.fs_index + step] for step in (0, 2, 4))
        if following > self.edges[-1]:
            raise SimulationError("the FREF plan has no more conversions")
        if self.session.stopped_at < start:
            self.set_inputs(vinp, vinm)
        elif (vinp, vinm) != self.inputs:
            raise SimulationError("a conversion under way can't take new inputs")
        self._run(following - SETTLE_S)
        self._check_data_valid(start)
        pulses = {name: measure.first_crossing(self.time, self.session.vector(name), self.vdd / 2, start, fall + 5e-9)
                  for name in self.pulse_nodes}
        word = measure.bits([measure.value_at(self.time, self.session.vector(node), following - SETTLE_S)
                             for node in WORD_NODES], self.vdd)
        result = Conversion(vinp, vinm, start, *pulses.values(), word[:2], int(word[2:], 2))
        self.conversions.append(result)
        self.fs_index += 4
        return result

    def next_high_s(self):
        return self.edges[self.fs_index + 2] - self.edges[self.fs_index]

    def finish(self):
        self._run(self.edges[self.fs_index] + SETTLE_S)
        self._check_data_valid(self.edges[self.fs_index])

    def _check_data_valid(self, fs_rise):
        """DV of the conversion before rises at this FS rising edge."""
        if not self.conversions or self.conversions[-1].data_valid:
            return
        rises = measure.crossings(self.time, self.session.vector("dv"), self.vdd / 2)
        self.conversions[-1].data_valid = any(abs(rise - fs_rise) < 20e-9 for rise in rises)

    @property
    def cpu_s_per_conversion(self):
        return self.cpu_s / max(len(self.conversions), 1)



def core_bench(folder, conversions, fc_hz=FC_HZ):
    """The transistor core with the logic in d_cosim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM_LIBRARY.exists():
        raise SimulationError(f"{COSIM_LIBRARY} is missing: run make first")
    edge_count = 4 * conversions + 16
    models, netlist = corner_header(folder), os.environ["SIGNOFF_NETLIST"]
    loads = []

    def write_deck(supply):
        # The Verilator shim keeps its last outputs in static memory, and a later circuit would see no
        # event for an output that starts where the old one stopped. A fresh copy loads fresh statics.
        library = folder / f"eadc_ctrl_cosim_{len(loads)}.so"
        shutil.copyfile(COSIM_LIBRARY, library)
        deck = folder / f"core_{len(loads)}.sp"
        deck.write_text(deck_text(models, netlist, edge_count, fc_hz, supply, library.name))
        loads.append(deck)
        return deck

    return ConversionBench(folder, write_deck, edge_count)
