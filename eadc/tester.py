"""The tester around a deck of the converter: stimulus, pins, and one conversion at a time in one ngspice session."""

import dataclasses
import os
import re
import resource
import time as clock
from pathlib import Path

from . import measure, pins
from .session import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
FREF_HALF_S = 500e-9
RELEASE_S = 700e-9
SETTLE_S = 100e-9
SHORT_FIRST_EDGE = 48
SHORT_HALF_S = 350e-9
# 20 kohm of res_high_po at tt, the source impedance of both inputs
SOURCE_RESISTOR = "w=1 l=61"
TRIM_PINS = [f"ot{bit}" for bit in range(6)] + [f"gt{bit}" for bit in range(4)]
WORD_NODES = ["sign1", "sign0", "mag3", "mag2", "mag1", "mag0"]
IREF_A = 1e-6
# The sink's own compliance: it draws nothing from a pin at 0 V and IREF_A less 1e-4 of it from 0.18 V,
# the pin's lowest level (ss, -40 C)
SINK_KNEE_V = 0.02


def process_cpu_s():
    """User and system seconds of this process and of every process it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclasses.dataclass(frozen=True)
class Environment:
    """What signoff hands a command bench, read once in its main."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float

    @classmethod
    def from_signoff(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: a command bench runs under signoff") from None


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


@dataclasses.dataclass(frozen=True)
class PowerUp:
    """A transient that starts unpowered: VDD ramps from 0 V at t = 0 to its level at ramp_s, IREF comes from a
    sink that draws nothing from an unpowered pin, the trim pins follow VDD, and RST_N is released at release_s."""

    ramp_s: float
    release_s: float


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


def corner_header(environment, folder):
    """signoff's header less its temperature, which the tester sets with 'option temp' as it goes."""
    text = environment.header.read_text()
    path = Path(folder, "models.spice")
    path.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith(".temp")) + "\n")
    return path


def level_includes(netlist, levels):
    """The hand-written levels above the leaf cells, less any that the netlist already holds (a drawn,
    extracted level comes in the netlist)."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M))
    return "\n".join(f'.include "{ROOT}/spice/{level}.sp"' for level in levels if level not in defined)


def input_sources():
    """VINP and VINM at VREF through the source impedance, as vvinp and vvinm."""
    return f"""* inputs through the source impedance
vvinp vinp_source 0 dc {pins.VREF}
xrinp vinp_source vinp 0 sky130_fd_pr__res_high_po {SOURCE_RESISTOR}
cinp vinp 0 1p
vvinm vinm_source 0 dc {pins.VREF}
xrinm vinm_source vinm 0 sky130_fd_pr__res_high_po {SOURCE_RESISTOR}
cinm vinm 0 1p
"""


def sources(edge_count, driver_supply="VDD", held_in_reset=False, fref_drivers=True, power_up=None):
    """Supply, IREF, inputs through their source impedance, trim pins, FREF and RST_N, shared by every deck.
    FREF has a regular plan and one with a short FS high half, and fselect picks one per transient. Without
    its drivers FREF reaches only a digital input, where an edge's shape means nothing. A PowerUp starts
    the deck unpowered."""
    regular, short = fref_edges(edge_count), fref_edges(edge_count, short=True)
    if power_up is None:
        supply = "dc {supply}"
        iref = f"iref IREF 0 dc {IREF_A:.6g}"
        trims = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in TRIM_PINS)
        release_s = RELEASE_S
        options = ""
    else:
        supply = f"pwl(0 0 {power_up.ramp_s:.9g} {{supply}})"
        iref = f"biref IREF 0 i = {IREF_A:.6g} * (1 - exp(-max(v(IREF), 0) / {SINK_KNEE_V:g}))"
        # the tester's level on v<pin>, scaled by VDD as it ramps
        trims = "\n".join(f"v{pin} {pin}_level 0 dc 0\nb{pin} {pin} 0 v = v({pin}_level) * v(VDD) / {{supply}}"
                          for pin in TRIM_PINS)
        release_s = power_up.release_s
        # Unpowered, the mirror's series stacks float, and at ff_hot Newton then failed on their inner nodes
        # for minutes per ns. 1 Tohm from each node to ground is 1 pA/V against the 1 uA bias.
        options = "\n.option rshunt=1e12"
    fref = "bfref fref{source} 0 v = {{supply}} * (v(fselect) > 0.5 ? v(fref_short) : v(fref_regular))".format(
        source="_source" if fref_drivers else "")
    if fref_drivers:
        fref += (f"\nxfref1 fref_source 0 0 {driver_supply} {driver_supply} fref_bar sky130_fd_sc_hd__inv_2"
                 f"\nxfref2 fref_bar 0 0 {driver_supply} {driver_supply} fref sky130_fd_sc_hd__inv_2")
    reset = "dc 0" if held_in_reset else f"pwl(0 0 {release_s:.9g} 0 {release_s + 1e-9:.9g} {{supply}})"
    return f"""vsupply VDD 0 {supply}
{iref}{options}
riref IREF 0 10g

{input_sources()}
* trim pins
{trims}

* FREF
vfref_regular fref_regular 0 pwl({pwl(regular)})
vfref_short fref_short 0 pwl({pwl(short)})
vfselect fselect 0 dc 0
{fref}

vrstn rstn_source 0 {reset}
"""


class ConversionBench:
    """Converts one conversion at a time, as a tester steps its bench. Node names are those of the
    deck's top level."""

    pulse_nodes = ("pulsep", "pulsem")
    reset_node = "rst"
    # The largest analog step. Every edge is still resolved by the truncation-error control: at 20 ns
    # against 5 ns the pulse edges of a conversion at tt moved by 0.1 ns together and by 2 ps apart,
    # with 23 % fewer time points.
    step_s = 20e-9
    # The lead-in ends just after the first ramp release, three FREF periods after RST_N rises, and that
    # first whole conversion is measured with the inputs and codes given to start. Its time difference at
    # tt lay 3.4 ps (0.002 mV) from the third conversion's.
    lead_in_s = 2.6e-6

    def __init__(self, folder, write_deck, edge_count):
        self.folder = Path(folder)
        self.write_deck, self.edge_count = write_deck, edge_count
        self.session = Session(self.folder / "ngspice.log")
        self.loaded = False
        self.conversions, self.cpu_s, self.vdd, self.skipped = [], 0.0, 1.8, 0
        self.codes = dict(pins.UNTRIMMED)

    # pins

    def under_way(self):
        """A conversion has begun that no convert has taken yet (only after the lead-in)."""
        stopped = self.session.stopped_at
        return stopped is not None and stopped > self.edges[self.fs_index]

    def skip(self):
        """Let the conversion under way pass unread: a tester changes a pin only between conversions."""
        self.fs_index += 4
        self.skipped += 1

    def set_trim(self, otrim, gtrim):
        otrim, gtrim = pins.check_codes(otrim, gtrim)
        if self.under_way() and {"otrim": otrim, "gtrim": gtrim} != self.codes:
            self.skip()
        self.codes = {"otrim": otrim, "gtrim": gtrim}
        for bit, level in enumerate(pins.otrim_bits(otrim)):
            self.session.command(f"alter vot{bit} dc={self.vdd * level}")
        for bit, level in enumerate(pins.gtrim_bits(gtrim)):
            self.session.command(f"alter vgt{bit} dc={self.vdd * level}")

    def set_inputs(self, vinp, vinm):
        self.session.command(f"alter vvinp dc={vinp:.9g}")
        self.session.command(f"alter vvinm dc={vinm:.9g}")
        self.inputs = (vinp, vinm)

    # transients

    def start(self, vdd, temp, short_plan=False, inputs=(pins.VREF, pins.VREF), iref_a=IREF_A, power_up=None):
        """Begin a transient at this supply and temperature, held in reset until RST_N is released.
        The circuit is read in again for each transient, because d_cosim keeps its logic state across
        ngspice's reset. The same deck and seed draw the same mismatch sample. A PowerUp starts it unpowered."""
        self.vdd = vdd
        if self.loaded:
            self.session.command("remcirc")
        self.session.load(self.write_deck(vdd) if power_up is None else self.write_deck(vdd, power_up))
        release_s = RELEASE_S if power_up is None else power_up.release_s
        self.loaded = True
        self.session.command(f"option temp={temp:.6g}")
        self.session.new_transient()
        self.session.command(f"alter vfselect dc={1 if short_plan else 0}")
        if iref_a != IREF_A:
            self.session.command(f"alter iref dc={iref_a:.6g}")
        self.set_trim(**self.codes)
        self.set_inputs(*inputs)
        self.edges = fref_edges(self.edge_count, short_plan)
        self._run(release_s + self.lead_in_s)
        falls = measure.crossings(self.time, self.session.vector(self.reset_node), vdd / 2, rising=False)
        falls = [fall for fall in falls if fall > release_s]
        if not falls:
            raise SimulationError("ramp_rst never fell after RST_N was released")
        self.fs_index = max(index for index, edge in enumerate(self.edges) if edge < falls[-1])

    def run_to(self, until):
        """Run on to a time without taking a conversion."""
        self._run(until)

    def _run(self, until):
        used = clock.process_time()
        self.session.run_until(until, step_s=self.step_s, limit_s=self.edges[-1])
        self.cpu_s += clock.process_time() - used
        self.time = self.session.vector("time")

    def convert(self, vinp, vinm):
        """One conversion of the inputs at the next FS rising edge. The word is read just before the next one."""
        if self.under_way() and (vinp, vinm) != self.inputs:
            self.skip()
        start, fall, following = (self.edges[self.fs_index + step] for step in (0, 2, 4))
        if following > self.edges[-1]:
            raise SimulationError("the FREF plan has no more conversions")
        if self.session.stopped_at < start:
            self.set_inputs(vinp, vinm)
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
