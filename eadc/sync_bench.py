"""Synchroniser bench: how fast the latches of eadc_sync and of the kit cells around it regenerate, and the
MTBF of the window's closing and opening edges through the opening flop, both eadc_sync stages and the window gate."""

import dataclasses
import math
import sys
import time as clock

import numpy as np

from . import measure
from .session import Session, SimulationError
from .tester import Environment, process_cpu_s

FC_HZ = 200e6
PERIOD_S = 1 / FC_HZ
# One opening and one closing edge per conversion of 2 us
DATA_HZ = 0.5e6
EDGE_S = 50e-12
# The measured FC edge. The edge before it loads the flops, and the ones after it carry the chain's
# outputs on to the window gate.
MEASURED_EDGE_S = 5.5e-9
JUDGE_SYNC_S = MEASURED_EDGE_S + 3e-9
# The opening flop at ss_cold needs about 7 ns to decide from 10 ps.
RUN_S = MEASURED_EDGE_S + PERIOD_S / 2 + 12e-9
OFFSETS_S = (1e-10, 1e-11, 1e-12, 1e-13)
IMBALANCE_V = 1e-7
GROWTH_TOP_V = 0.03
COARSE_WIDTH_S = 1e-12
FINE_WIDTH_S = 1e-14
# The kit latches take nanoseconds for each decade at ss_cold, so the opening flop's curve stops at 1e-11 s
# and goes on with its latch's own tau.
KIT_COARSE_WIDTH_S = 1e-11
KIT_FINE_WIDTH_S = 1e-12
# Every GATE edge this close to the window gate's balance is counted as a failure, on either side. At
# ss_cold a rising GATE 1e-10 s early gave a gated clock 0.50 ns after its clock, and 1e-11 s early 0.70 ns.
GATE_WINDOW_S = 1e-10
COARSE_OPTIONS = "reltol=1e-5 abstol=1e-14 vntol=1e-8"
# At reltol 1e-6 the numerical error alone decides a flop within about 1e-14 s of its balance point.
FINE_OPTIONS = "reltol=1e-7 abstol=1e-15 vntol=1e-10"
KIT = "sky130_fd_sc_hd__"

# Each latch as its storage node, the node across the loop from it, and the parameter that starts it
LATCHES = {
    "sync_master": ("xheldhigh.xmaster0.state_n", "xheldhigh.master0", "start_master"),
    "sync_slave": ("xheldlow.xslave0.state_n", "xheldlow.slave0", "start_slave"),
    "gate": ("xgatelatch.a_476_413", "xgatelatch.a_642_307", "start_gate"),
    "open_master": ("xopenlatch.a_543_47", "xopenlatch.a_761_289", "start_open"),
}
# The handover copy's master and slave, and the time its clock source falls, a few master taus after the
# start at every corner once the clock gate's delay is added
HANDOVER = (("xhandover.xmaster0.state_n", "xhandover.master0"), ("xhandover.xslave0.state_n", "xhandover.slave0"))
HANDOVER_S = 0.05e-9


class BenchError(RuntimeError):
    pass


# Exponential growth

def growth_tau(time_s, growth_v, top_v=GROWTH_TOP_V):
    """tau of a growing imbalance, fitted from ten times its first value up to top_v, where the devices
    are still near their balance bias. Each half of that span is fitted too. Returns (tau_s, decades,
    spread), and a tau of None where the span covers less than two decades or the halves differ by more
    than 10 %, so that the growth is not shown to be exponential."""
    time_s, growth_v = measure._waveform(time_s, growth_v)
    if growth_v[0] <= 0:
        raise ValueError("the growth must start above zero")
    bottom = 10 * growth_v[0]
    middle = math.sqrt(bottom * top_v)
    span = (growth_v > bottom) & (growth_v < top_v)
    if not span.any():
        return None, 0.0, 0.0
    decades = math.log10(growth_v[span].max() / bottom)
    taus = []
    for part in (span, span & (growth_v < middle), span & (growth_v >= middle)):
        if part.sum() < 10:
            return None, decades, 0.0
        slope = np.polyfit(time_s[part], np.log(growth_v[part]), 1)[0]
        if slope <= 0:
            return None, decades, 0.0
        taus.append(1 / slope)
    spread = max(taus[1:]) / min(taus[1:])
    if decades < 2 or spread > 1.1:
        return None, decades, spread
    return taus[0], decades, spread


def exponential_fit(time_s, growth_v, start_s, stop_s):
    """ln(growth) = ln(amplitude) + t / tau over [start_s, stop_s]: (amplitude, tau_s)."""
    part = (time_s >= start_s) & (time_s <= stop_s) & (growth_v > 0)
    if part.sum() < 10:
        raise BenchError(f"too few points to fit a growth between {start_s:.4g} and {stop_s:.4g} s")
    slope, intercept = np.polyfit(time_s[part], np.log(growth_v[part]), 1)
    if slope <= 0:
        raise BenchError(f"the imbalance does not grow between {start_s:.4g} and {stop_s:.4g} s")
    return math.exp(intercept), 1 / slope


# Clock to output against data offset

@dataclasses.dataclass
class Curve:
    """An element's output time (from its clock edge) against the data offset from its balance point, as
    measured: offsets falling, times rising. Past the last point the offset keeps falling exponentially
    with the longest of the last local slope and the given latch taus. A handover to a second latch at
    handover_s divides it by the handover's gain where that gain is below 1 (a gain above 1 is not taken)."""

    offsets_s: tuple
    times_s: tuple
    taus_s: tuple
    handover_s: float = math.inf
    handover_gain: float = 1.0

    def __post_init__(self):
        if len(self.offsets_s) != len(self.times_s) or len(self.offsets_s) < 2:
            raise ValueError("a curve needs two points or more, each an offset and a time")
        values = (*self.offsets_s, *self.times_s, *self.taus_s, self.handover_gain)
        if not all(math.isfinite(value) for value in values) or min(self.offsets_s) <= 0:
            raise ValueError("a curve's offsets must be positive numbers")
        if any(b >= a for a, b in zip(self.offsets_s, self.offsets_s[1:])):
            raise ValueError("a curve's offsets must fall")
        if any(b <= a for a, b in zip(self.times_s, self.times_s[1:])):
            raise ValueError("a curve's output times must rise as the offset falls")
        if not self.taus_s or min(self.taus_s) <= 0 or self.handover_gain <= 0:
            raise ValueError("a curve needs positive taus and a positive handover gain")

    def _segment_slope(self, index):
        return (self.times_s[index + 1] - self.times_s[index]) / math.log(self.offsets_s[index] / self.offsets_s[index + 1])

    @property
    def tail_slope_s(self):
        return max(self._segment_slope(len(self.times_s) - 2), *self.taus_s)

    def _segment(self, when_s):
        """The measured segment that holds when_s, or None past the last measured output time."""
        times = self.times_s
        if when_s < times[0]:
            raise ValueError(f"{when_s:.4g} s lies before the first measured output time, {times[0]:.4g} s")
        for index in range(len(times) - 1):
            if when_s <= times[index + 1]:
                return index
        return None

    def offset_at(self, when_s):
        """The offset whose output comes at when_s."""
        index = self._segment(when_s)
        if index is not None:
            return self.offsets_s[index] * math.exp(-(when_s - self.times_s[index]) / self._segment_slope(index))
        offset = self.offsets_s[-1] * math.exp(-(when_s - self.times_s[-1]) / self.tail_slope_s)
        if self.times_s[-1] < self.handover_s <= when_s:
            offset /= min(1.0, self.handover_gain)
        return offset

    def slope_at(self, when_s):
        """d(output time) / d(ln offset) at when_s, the time window that one e-fold of offset spans."""
        index = self._segment(when_s)
        return self.tail_slope_s if index is None else self._segment_slope(index)


def stage_window(curve, sample_s, next_window_s):
    """The data window of a stage: offsets on either side of its balance whose late output lands inside a
    window of next_window_s (in the next element's input time) at sample_s."""
    if next_window_s < 0:
        raise ValueError("a window cannot be negative")
    return 2 * curve.offset_at(sample_s) * next_window_s / curve.slope_at(sample_s)


def mtbf_s(window_s, fc_hz=FC_HZ, data_hz=DATA_HZ):
    if not window_s > 0:
        raise ValueError("the failure window must be positive")
    return 1 / (window_s * fc_hz * data_hz)


def one_flop_mtbf_s(t0_s, exponent, fc_hz=FC_HZ, data_hz=DATA_HZ):
    """exp(t_r / tau) / (T0 fc fd), with the exponent summed over the stages where their taus differ."""
    return math.exp(exponent) / (t0_s * fc_hz * data_hz)


# Bisection

class Search:
    """Bisection of an edge time between one that beats the clock (early) and one that does not (late)."""

    def __init__(self, early_s, late_s):
        if early_s == late_s:
            raise ValueError("a search needs two different edge times")
        self.early_s, self.late_s = early_s, late_s
        self.undecided = False

    @property
    def width_s(self):
        return abs(self.late_s - self.early_s)

    @property
    def middle_s(self):
        return (self.early_s + self.late_s) / 2

    @property
    def toward_early(self):
        return 1.0 if self.early_s > self.late_s else -1.0

    def record(self, outcome):
        if outcome == "early":
            self.early_s = self.middle_s
        elif outcome == "late":
            self.late_s = self.middle_s
        elif outcome == "undecided":
            self.undecided = True
        else:
            raise ValueError(f"no such outcome: {outcome!r}")

    def widen(self, by_s):
        self.early_s += self.toward_early * by_s
        self.late_s -= self.toward_early * by_s

    def early_side(self, offset_s):
        """An edge time offset_s from the balance on the side that beats the clock."""
        return self.middle_s + self.toward_early * offset_s


def outcome(level, vdd, high_means):
    """A flop's final level as early, late or undecided, 30 and 70 % of the supply apart."""
    if not math.isfinite(level):
        raise BenchError(f"the level {level!r} is no number")
    if level > 0.7 * vdd:
        return high_means
    if level < 0.3 * vdd:
        return "late" if high_means == "early" else "early"
    return "undecided"



# Decks

def clock_pwl(edges_s, supply):
    """FC from low through rising and falling edges at the given times."""
    levels = ("0", supply)
    points, level = ["0 0"], 0
    for edge in edges_s:
        points += [f"{edge:.12g} {levels[level]}", f"{edge + EDGE_S:.12g} {levels[1 - level]}"]
        level = 1 - level
    return " ".join(points)


def step_pwl(param, rising, supply):
    """A source that steps at the time held in param."""
    first, last = ("0", supply) if rising else (supply, "0")
    return f"pwl(0 {first} {{{param}}} {first} {{{param} + {EDGE_S:g}}} {last})"


def clock_edges(count):
    """The measured FC edge, the two before it and those after it, count in all."""
    half = PERIOD_S / 2
    return [MEASURED_EDGE_S + (index - 2) * half for index in range(count)]


def head(title, header, netlist, params):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.option klu
.param {params}
"""


def latch_deck(header, netlist):
    return head("eadc_sync's latches and the kit latches around it, held in their regenerating phase", header, netlist,
                f"start_master = 0 start_slave = 0 start_handover = 0 start_gate = 0 start_open = 0 t_handover = {HANDOVER_S:g}") + f"""
* One storage node of each latch starts from a value set by .ic, and the rest of its cell settles to it in
* the operating point. The handover copy starts with its master holding and hands over to its slave when
* its clock falls.
vdd VDD 0 {{vdd}}
xheldhigh VDD 0 VDD 0 0 held_high_q eadc_sync
xheldlow VDD 0 0 0 0 held_low_q eadc_sync
vhandover handover_fc 0 pwl(0 {{vdd}} {{t_handover}} {{vdd}} {{t_handover + {EDGE_S:g}}} 0)
xhandoverclock handover_fc VDD 0 0 VDD VDD handover_ck {KIT}dlclkp_1
xhandover VDD 0 handover_ck 0 0 handover_q eadc_sync
xgatelatch VDD 0 0 0 VDD VDD gate_latch_clock {KIT}dlclkp_1
xopenlatch 0 VDD VDD 0 0 VDD VDD open_latch_q {KIT}dfrtn_1
cwgatelatch gate_latch_clock 0 14f
.ic v(xheldhigh.xmaster0.state_n)={{start_master}} v(xheldlow.xslave0.state_n)={{start_slave}}
+ v(xhandover.xmaster0.state_n)={{start_handover}} v(xgatelatch.a_476_413)={{start_gate}} v(xopenlatch.a_543_47)={{start_open}}

.save handover_ck {" ".join(node for nodes in LATCHES.values() for node in nodes[:2])}
.save {" ".join(node for nodes in HANDOVER for node in nodes)}
.end
"""


def edge_chain(name, tag, title, falling):
    """The opening flop's clock gate and port buffer, eadc_sync and the window gate, on a supply of their own."""
    supply = f"{name}_supply"
    return f"""* {title}
v{name} {supply} 0 {{vdd}}
x{name}clock fc {supply} 0 0 {supply} {supply} fc_run_{tag} {KIT}dlclkp_1
x{name}open fc_run_{tag} {supply} 0 0 0 {supply} {supply} open_load_{tag} {KIT}dfrtn_1
v{name}data data_{tag} 0 {step_pwl(f"t_{name}", falling, "{vdd}")}
x{name}data data_{tag} 0 0 {supply} {supply} open_{tag} {KIT}inv_1
x{name}port open_{tag} 0 0 {supply} {supply} d_{tag} {KIT}clkdlybuf4s15_1
xsync{tag} {supply} 0 fc_run_{tag} d_{tag} clear q_{tag} eadc_sync
x{name}input q_{tag} 0 0 {supply} {supply} gate_{tag} {KIT}clkdlybuf4s15_1
x{name}gate fc_run_{tag} gate_{tag} 0 0 {supply} {supply} count_{tag} {KIT}dlclkp_1
cwfcrun{tag} fc_run_{tag} 0 5f
cwd{tag} d_{tag} 0 5.6f
cwq{tag} q_{tag} 0 4.5f
cwcount{tag} count_{tag} 0 14f
"""


def sync_deck(header, netlist):
    measured = MEASURED_EDGE_S
    return head("eadc_sync on FC_RUN, its D falling and rising through the logic's port buffer", header, netlist,
                f"t_closing = {measured:.12g} t_rising = {measured:.12g}") + f"""
* FC through a clock gate, as it reaches the logic
* Its edges go on for a period past the measured one, so that each flop's output reaches the window gate.
vfc fc 0 pwl({clock_pwl(clock_edges(6), "{vdd}")})
vclear clear 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.25n 0)

{edge_chain("closing", "c", "Closing edge, window_open falling at the reset of the opening flop", True)}
{edge_chain("rising", "r", "Rising window_open, for the opening edge", False)}
.save fc_run_c d_c xsyncc.sync0 gate_c fc_run_r d_r xsyncr.sync0 gate_r
.end
"""


def kit_deck(header, netlist):
    measured = MEASURED_EDGE_S
    return head("The opening flop and the window gate, each left to decide after its FC edge", header, netlist,
                f"t_opening = {measured + PERIOD_S / 2:.12g} "
                f"t_gate_fall = {measured:.12g} t_gate_rise = {measured:.12g}") + f"""
* FC through a clock gate, stopped low after the opening flop's falling edge and high after the
* window gate's rising edge
vfcopen fc_open 0 pwl({clock_pwl(clock_edges(4), "{vdd}")})
vfcgate fc_gate 0 pwl({clock_pwl(clock_edges(3), "{vdd}")})
vclear clear 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.25n 0)

* Opening flop, its reset released through the logic's NOR, and its output through the port buffer
vopening opening_supply 0 {{vdd}}
xopeningclock fc_open opening_supply 0 0 opening_supply opening_supply fc_run_o {KIT}dlclkp_1
vrelease release_o 0 {step_pwl("t_opening", False, "{vdd}")}
xrelease release_o 0 0 0 opening_supply opening_supply reset_o {KIT}nor2_1
xopen fc_run_o opening_supply reset_o 0 0 opening_supply opening_supply open_o {KIT}dfrtn_1
xopeningport open_o 0 0 opening_supply opening_supply d_o {KIT}clkdlybuf4s15_1
xsynco opening_supply 0 fc_run_o d_o clear q_o eadc_sync
xopeninggate fc_run_o 0 0 0 opening_supply opening_supply count_o {KIT}dlclkp_1
cwfcruno fc_run_o 0 5f
cwdo d_o 0 5.6f
cwqo q_o 0 4.5f
cwcounto count_o 0 14f

* Window gate, GATE falling and rising through the logic's input buffer
* Two gates stand in for the one gate and eadc_sync's clock input on FC_RUN.
vgate gate_supply 0 {{vdd}}
xgateclock fc_gate gate_supply 0 0 gate_supply gate_supply fc_run_g {KIT}dlclkp_1
xgateopen fc_run_g gate_supply 0 0 0 gate_supply gate_supply open_load_g {KIT}dfrtn_1
vgatefall source_f 0 {step_pwl("t_gate_fall", True, "{vdd}")}
xgatefalldrive source_f 0 0 gate_supply gate_supply sync_f {KIT}inv_1
xgatefallinput sync_f 0 0 gate_supply gate_supply gate_f {KIT}clkdlybuf4s15_1
xgatefall fc_run_g gate_f 0 0 gate_supply gate_supply count_f {KIT}dlclkp_1
vgaterise source_r 0 {step_pwl("t_gate_rise", False, "{vdd}")}
xgaterisedrive source_r 0 0 gate_supply gate_supply sync_r {KIT}inv_1
xgateriseinput sync_r 0 0 gate_supply gate_supply gate_r {KIT}clkdlybuf4s15_1
xgaterise fc_run_g gate_r 0 0 gate_supply gate_supply count_r {KIT}dlclkp_1
cwfcrung fc_run_g 0 5f
cwsyncf sync_f 0 4.5f
cwsyncr sync_r 0 4.5f
cwcountf count_f 0 14f
cwcountr count_r 0 14f

.save fc_run_o open_o d_o fc_run_g gate_f count_f gate_r count_r
.end
"""


# Runs

class Bench:
    """One ngspice session that loads each deck in turn and runs it at changed parameters."""

    def __init__(self, environment):
        self.folder, self.vdd = environment.folder, environment.vdd
        self.header, self.netlist = environment.header, environment.netlist
        self.session = Session(self.folder / "ngspice.log")
        self.loaded, self.runs = False, 0

    def load(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        if self.loaded:
            self.session.command("remcirc")
        self.session.load(path)
        self.loaded = True

    def run(self, params, stop_s, step_s, options, nodes):
        for name, value in params.items():
            self.session.command(f"alterparam {name} = {value:.17g}")
        self.session.command("reset")
        self.session.command(f"option {options}")
        self.session.command(f"tran {step_s:.6g} {stop_s:.12g} 0 {step_s:.6g}")
        self.runs += 1
        waves = {"time": self.session.vector("time")}
        for node in nodes:
            waves[node] = self.session.vector(node)
        self.session.command("destroy all")
        if waves["time"][-1] < stop_s * (1 - 1e-9):
            raise SimulationError(f"the transient ended at {waves['time'][-1]:.6g} s, before {stop_s:.6g} s")
        return waves


def crossing(waves, node, level, after_s, before_s=math.inf, rising=True, last=False):
    found = [edge for edge in measure.crossings(waves["time"], waves[node], level, rising) if after_s < edge < before_s]
    if not found:
        raise BenchError(f"{node} does not {'rise' if rising else 'fall'} through {level:.3g} V between "
                         f"{after_s:.4g} and {before_s:.4g} s")
    return found[-1] if last else found[0]


def edge_s(waves, node, vdd, after_s, rising=True):
    """30 to 70 % of the supply, or 70 to 30 %, for the first edge after after_s."""
    low, high = (0.3 * vdd, 0.7 * vdd) if rising else (0.7 * vdd, 0.3 * vdd)
    start = crossing(waves, node, low, after_s, rising=rising)
    return crossing(waves, node, high, start, rising=rising) - start


def level_at(waves, node, when_s):
    return measure.value_at(waves["time"], waves[node], when_s)


# Latches

def latch_growth(bench):
    """Balance point and tau of each latch in the latch deck, and the master start of the handover copy that
    leaves its slave undecided."""
    bench.load("latches", latch_deck(bench.header, bench.netlist))
    slave = HANDOVER[1][0]
    nodes = [node for latch in LATCHES.values() for node in latch[:2]] + [slave]
    vdd = bench.vdd

    # Balance points
    # A latch started above its balance point moves up within a nanosecond, one started below moves down.
    # The slave of the handover copy does not see the master's balance as its own, so the master's start
    # is bisected for a slave that is still undecided after the handover. The search narrows at a loose
    # tolerance first, then widens and goes on at the tight one, which moves the balance by some microvolts.
    floor = {name: 0.2 * vdd for name in [*LATCHES, "handover"]}
    ceiling = {name: 0.8 * vdd for name in [*LATCHES, "handover"]}
    outcomes = []
    for ends in (floor, ceiling):
        waves = bench.run(start_params(ends), 2e-9, 10e-12, COARSE_OPTIONS, nodes)
        outcomes.append(bool(waves[slave][-1] > vdd / 2))
    if outcomes[0] == outcomes[1]:
        raise BenchError("the handover copy's slave decides the same way from either end of the master's start")
    for step in range(37):
        if step == 20:
            floor = {name: value - 1e-5 for name, value in floor.items()}
            ceiling = {name: value + 1e-5 for name, value in ceiling.items()}
        middle = {name: (floor[name] + ceiling[name]) / 2 for name in floor}
        waves = bench.run(start_params(middle), 2e-9, 10e-12, COARSE_OPTIONS if step < 20 else FINE_OPTIONS, nodes)
        for name, latch in LATCHES.items():
            (ceiling if waves[latch[0]][-1] > middle[name] else floor)[name] = middle[name]
        (ceiling if bool(waves[slave][-1] > vdd / 2) == outcomes[1] else floor)["handover"] = middle["handover"]
    balance = {name: (floor[name] + ceiling[name]) / 2 for name in floor}

    # Growth from either side of the balance
    # Half the difference of the two runs cancels what is left of the error in the balance point. A kit
    # latch that is still small after 4 ns (at ss_cold) is run again for 60 ns with longer steps.
    fits = {}
    for stop_s, step_s in ((4e-9, 2e-12), (60e-9, 20e-12)):
        runs = [bench.run(start_params(balance, sign * IMBALANCE_V), stop_s, step_s, FINE_OPTIONS, nodes) for sign in (1, -1)]
        for name, (storage, other, _) in LATCHES.items():
            growth = imbalance(runs, storage, other)
            if name not in fits and growth.max() > GROWTH_TOP_V:
                fits[name] = growth_tau(runs[0]["time"], growth)
        if len(fits) == len(LATCHES):
            break
    for name in LATCHES:
        if name not in fits or fits[name][0] is None:
            decades, spread = fits.get(name, (None, 0.0, 0.0))[1:]
            raise BenchError(f"the {name} latch does not grow exponentially over two decades "
                             f"({decades:.2f} decades, halves {spread:.3f} apart)")
    return balance, fits


def start_params(starts, shift_v=0.0):
    params = {latch[2]: starts[name] + shift_v for name, latch in LATCHES.items()}
    params["start_handover"] = starts["handover"]
    return params


def imbalance(runs, storage, other):
    """Half the difference of the loop's two nodes between a run started above the balance and one below,
    on the first run's time points."""
    above, below = runs
    difference = np.interp(above["time"], below["time"], below[storage] - below[other])
    return np.abs(above[storage] - above[other] - difference) / 2


def handover_gain(bench, start_v, slave_tau_s):
    """The slave's imbalance against the master's as eadc_sync's clock falls, in the handover copy started
    on either side of the master start that leaves the slave undecided. The slave's growth is fitted from
    ten times its imbalance at the clock's falling edge, which passes the time the cell's clock phases take
    to close the slave's loop, and taken back to that edge. The time that neither latch grows at its own
    tau therefore counts as a gain below 1."""
    imbalance_v = IMBALANCE_V / 100
    master, slave = HANDOVER
    runs = [bench.run({"start_handover": start_v + sign * imbalance_v}, HANDOVER_S + 1e-9 + 20 * slave_tau_s,
                      10e-12, FINE_OPTIONS, ["handover_ck", *master, *slave]) for sign in (1, -1)]
    time_s = runs[0]["time"]
    grown_master, grown_slave = imbalance(runs, *master), imbalance(runs, *slave)
    clock_falls = crossing(runs[0], "handover_ck", bench.vdd / 2, 0, rising=False)
    at_handover = float(np.interp(clock_falls, time_s, grown_master))
    start = time_s[np.argmax((time_s > clock_falls) & (grown_slave > 10 * np.interp(clock_falls, time_s, grown_slave)))]
    top = time_s[np.argmax(grown_slave > GROWTH_TOP_V)]
    if not clock_falls < start < top or GROWTH_TOP_V < 30 * np.interp(start, time_s, grown_slave):
        raise BenchError("the slave grows less than one and a half decades after the handover")
    amplitude, tau = exponential_fit(time_s, grown_slave, start, top)
    if abs(tau / slave_tau_s - 1) > 0.2:
        raise BenchError(f"the slave grows with a tau of {tau:.4g} s after the handover, against {slave_tau_s:.4g} s held")
    return amplitude * math.exp(clock_falls / tau) / at_handover


# Balance of each flop against its clock

@dataclasses.dataclass
class Target:
    """One bisected edge: the deck parameter that moves it, the node judged, when, and what its high level means."""

    param: str
    node: str
    judge_s: float
    high_means: str
    search: Search


def bisect(bench, targets, stop_s, step_s, floors_s):
    """Bisects every target's edge in the same runs. Down to the first floor at the loose tolerance, then
    widened by that floor, checked at both ends and narrowed to the second floor at the tight one, because the
    tolerance alone moves a balance point (by about 0.1 ps in eadc_sync, more in the slow kit latches). A run
    that leaves a flop undecided ends its search."""
    nodes = sorted({target.node for target in targets})
    vdd = bench.vdd

    def judge(params, options):
        waves = bench.run(params, stop_s, step_s, options, nodes)
        return {target.param: outcome(level_at(waves, target.node, target.judge_s), vdd, target.high_means)
                for target in targets}

    def check_ends(options):
        for side in ("early", "late"):
            found = judge({target.param: getattr(target.search, f"{side}_s") for target in targets}, options)
            wrong = [f"{target.param} ({found[target.param]})" for target in targets if found[target.param] != side]
            if wrong:
                raise BenchError(f"the {side} end of the search does not read {side} for {', '.join(wrong)}")

    check_ends(COARSE_OPTIONS)
    coarse_s, fine_s = floors_s
    for options, floor_s in ((COARSE_OPTIONS, coarse_s), (FINE_OPTIONS, fine_s)):
        if options == FINE_OPTIONS:
            for target in targets:
                target.search.widen(coarse_s)
            check_ends(options)
        for _ in range(60):
            active = [target for target in targets if not target.search.undecided and target.search.width_s > floor_s]
            if not active:
                break
            found = judge({target.param: target.search.middle_s for target in targets}, options)
            for target in active:
                target.search.record(found[target.param])
        if any(target.search.undecided for target in targets):
            break


def curve_runs(bench, targets, stop_s, step_s, nodes, first_stop_s=None):
    """One run at each offset of OFFSETS_S that lies ten search widths or more from every target's balance,
    on its early side: (offset, waves) pairs. The first, at the largest offset, may run longer."""
    widest = max(target.search.width_s for target in targets)
    runs = []
    for offset in OFFSETS_S:
        if offset < 10 * widest:
            continue
        params = {target.param: target.search.early_side(offset) for target in targets}
        stop = first_stop_s if first_stop_s and not runs else stop_s
        runs.append((offset, bench.run(params, stop, step_s, FINE_OPTIONS, nodes)))
    if len(runs) < 2:
        raise BenchError(f"the searches ended {widest:.3g} s wide, too wide for two points of a curve")
    return runs


def measured_curve(points, taus_s, **handover):
    """A Curve from (offset, output time) pairs, less the offsets whose output did not come within the run."""
    kept = [(offset, time_s) for offset, time_s in points if time_s is not None]
    if len(kept) < 2:
        raise BenchError("fewer than two outputs came within the runs")
    return Curve(tuple(offset for offset, _ in kept), tuple(time_s for _, time_s in kept), taus_s, **handover)


def first_crossing(waves, node, level, after_s, before_s=math.inf, rising=True):
    return measure.first_crossing(waves["time"], waves[node], level, after_s, before_s, rising)


@dataclasses.dataclass
class SyncEdge:
    """eadc_sync on one direction of D: its first flop's curve, the second flop's (from the first, with its
    input edge and output path), the balance of D against the clock and the clock's high time."""

    first: Curve
    second: Curve
    balance_s: float
    high_s: float
    clock_to_q_s: float


def sync_curves(bench, taus, gain):
    """Both directions of D through eadc_sync, from the sync deck."""
    bench.load("sync", sync_deck(bench.header, bench.netlist))
    vdd, half = bench.vdd, bench.vdd / 2
    measured = MEASURED_EDGE_S
    copies = {"closing": ("c", False), "rising": ("r", True)}
    targets = [Target(f"t_{name}", f"xsync{suffix}.sync0", JUDGE_SYNC_S, "early" if rising else "late",
                      Search(measured - 2.5e-9, measured + 2e-9)) for name, (suffix, rising) in copies.items()]
    bisect(bench, targets, JUDGE_SYNC_S + 0.1e-9, 10e-12, (COARSE_WIDTH_S, FINE_WIDTH_S))
    nodes = [node for suffix, _ in copies.values() for node in (f"fc_run_{suffix}", f"d_{suffix}", f"xsync{suffix}.sync0", f"gate_{suffix}")]
    # Only the first run follows the second flop to the gate.
    runs = curve_runs(bench, targets, measured + PERIOD_S + 0.5e-9, 10e-12, nodes,
                      first_stop_s=measured + PERIOD_S + 2.5e-9)

    edges = {}
    for (name, (suffix, rising)), target in zip(copies.items(), targets):
        points, first = [], None
        for offset, waves in runs:
            clock_a = crossing(waves, f"fc_run_{suffix}", half, measured - PERIOD_S / 4)
            clock_b = clock_a + PERIOD_S
            output = first_crossing(waves, f"xsync{suffix}.sync0", half, clock_a, clock_b, rising)
            points.append((offset, None if output is None else output - clock_a))
            if first is None:
                # The largest offset, a flop deciding at its own pace
                data = crossing(waves, f"d_{suffix}", half, 1e-9, rising=rising)
                clock_b = crossing(waves, f"fc_run_{suffix}", half, clock_a + PERIOD_S / 2)
                gate = crossing(waves, f"gate_{suffix}", half, clock_b, rising=rising)
                falls = crossing(waves, f"fc_run_{suffix}", half, clock_a, rising=False)
                first = {
                    "balance_s": data - target.search.toward_early * offset - clock_a,
                    "delay_s": (gate - clock_b) - (output - clock_a),
                    "slew_ratio": edge_s(waves, f"xsync{suffix}.sync0", vdd, clock_a, rising) / edge_s(waves, f"d_{suffix}", vdd, 1e-9, rising),
                    "high_s": falls - clock_a,
                    "clock_to_q_s": output - clock_a,
                }
        handover = {"handover_s": PERIOD_S / 2, "handover_gain": gain}
        curve = measured_curve(points, (taus["sync_master"], taus["sync_slave"]), **handover)
        # The second flop sees sync0's edge, not the port buffer's. A slower edge spends longer near the
        # balance, so the window of the second flop is widened by the ratio of the two edges where it is above 1.
        widen = max(1.0, first["slew_ratio"])
        second = Curve(tuple(offset * widen for offset in curve.offsets_s), tuple(time_s + first["delay_s"] for time_s in curve.times_s),
                       curve.taus_s, handover_s=PERIOD_S / 2 + first["delay_s"], handover_gain=gain)
        edges[name] = SyncEdge(curve, second, first["balance_s"], first["high_s"], first["clock_to_q_s"])
        print(f"# eadc_sync, D {name}: balance {first['balance_s'] * 1e12:.1f} ps from CK, sync0 edge over D edge "
              f"{first['slew_ratio']:.3f}, output path {first['delay_s'] * 1e12:.1f} ps longer in the second flop, "
              f"search {target.search.width_s:.2g} s wide, {len(curve.offsets_s)} points")
        for offset, time_s in zip(curve.offsets_s, curve.times_s):
            print(f"#   {offset:.0e} s: sync0 {time_s * 1e12:.1f} ps after CK")
    return edges


@dataclasses.dataclass
class KitEdges:
    opening: Curve
    gate_balance_falling_s: float
    gate_balance_rising_s: float


def kit_curves(bench, taus):
    """The opening flop on its reset's release, and the window gate's balance on GATE falling and rising,
    from the kit deck."""
    bench.load("kit", kit_deck(bench.header, bench.netlist))
    half = bench.vdd / 2
    measured = MEASURED_EDGE_S
    targets = [
        Target("t_opening", "open_o", RUN_S, "early", Search(measured + 0.5e-9, measured + 4.5e-9)),
        Target("t_gate_fall", "count_f", RUN_S, "late", Search(measured - 2e-9, measured + 2e-9)),
        Target("t_gate_rise", "count_r", RUN_S, "early", Search(measured - 2e-9, measured + 2e-9)),
    ]
    bisect(bench, targets, RUN_S, 20e-12, (KIT_COARSE_WIDTH_S, KIT_FINE_WIDTH_S))
    nodes = ["fc_run_o", "d_o", "fc_run_g", "gate_f", "gate_r"]
    runs = curve_runs(bench, targets, RUN_S, 20e-12, nodes)

    points, balance = [], {}
    for offset, waves in runs:
        clock_falls = crossing(waves, "fc_run_o", half, measured + PERIOD_S / 4, rising=False)
        output = first_crossing(waves, "d_o", half, clock_falls - 1e-9)
        points.append((offset, None if output is None else output - clock_falls))
        if not balance:
            clock = crossing(waves, "fc_run_g", half, measured - PERIOD_S / 4)
            for gate, target, gate_rising in (("gate_f", targets[1], False), ("gate_r", targets[2], True)):
                data = crossing(waves, gate, half, 1e-9, rising=gate_rising)
                balance[gate] = data - target.search.toward_early * offset - clock
    kit = KitEdges(measured_curve(points, (taus["open_master"],)), balance["gate_f"], balance["gate_r"])
    print("# opening flop: " + ", ".join(f"{offset:.0e} s at {time_s * 1e12:.0f} ps" for offset, time_s in zip(kit.opening.offsets_s, kit.opening.times_s)))
    print(f"# window gate balance: GATE falling {balance['gate_f'] * 1e12:.1f} ps, rising {balance['gate_r'] * 1e12:.1f} ps from its clock; "
          f"searches {', '.join(f'{target.search.width_s:.2g}' for target in targets)} s wide")
    return kit


# Chain

def sync_chain(edge, gate_balance_s):
    """Window of one edge at eadc_sync's D, and the resolution times of both stages. The second flop samples
    sync0 one period after the first, and the gate's latch closes one period after that."""
    sample_second = PERIOD_S + gate_balance_s
    window_second = stage_window(edge.second, sample_second, 2 * GATE_WINDOW_S)
    sample_first = PERIOD_S + edge.balance_s
    window_first = stage_window(edge.first, sample_first, window_second)
    return window_first, sample_first, sample_second - (edge.second.times_s[0] - edge.first.times_s[0])


def one_flop(curve, tau_s, resolution_s):
    """T0 from the deepest measured point taken back along tau, both sides of the balance, and exp(t_r / tau)."""
    t0_s = 2 * curve.offsets_s[-1] * math.exp(curve.times_s[-1] / tau_s)
    return t0_s, resolution_s / tau_s


def main():
    environment = Environment.from_signoff()
    started = clock.monotonic()
    bench = Bench(environment)
    try:
        balance, fits = latch_growth(bench)
        taus = {name: fit[0] for name, fit in fits.items()}
        gain = handover_gain(bench, balance["handover"], taus["sync_slave"])
        edges = sync_curves(bench, taus, gain)
        kit = kit_curves(bench, taus)
    except (SimulationError, BenchError) as failure:
        sys.exit(f"sync bench: {failure}")
    for name, (tau, decades, spread) in fits.items():
        print(f"# {name} latch: balance {balance[name]:.5f} V, tau {tau * 1e12:.2f} ps over {decades:.2f} decades, halves {spread:.3f} apart")
    print(f"# handover gain {gain:.3f}, {bench.runs} transients in {clock.monotonic() - started:.0f} s")

    # Closing edge, window_open falling at the opening flop's reset
    close_window, close_first_s, close_second_s = sync_chain(edges["closing"], kit.gate_balance_falling_s)
    sync_tau = max(taus["sync_master"], taus["sync_slave"])
    t0_close, exponent_close = one_flop(edges["closing"].first, sync_tau, close_first_s + close_second_s)

    # Opening edge, window_open rising from the opening flop, half a period before eadc_sync samples it
    rising = edges["rising"]
    sync_window, open_first_s, open_second_s = sync_chain(rising, kit.gate_balance_rising_s)
    sample_open = PERIOD_S - rising.high_s + rising.balance_s
    open_window = stage_window(kit.opening, sample_open, sync_window)
    t0_open, exponent_open = one_flop(kit.opening, taus["open_master"], sample_open)
    exponent_open += (open_first_s + open_second_s) / sync_tau

    figures = {
        "mtbf_close_s": mtbf_s(close_window),
        "mtbf_open_s": mtbf_s(open_window),
        "one_flop_mtbf_close_s": one_flop_mtbf_s(t0_close, exponent_close),
        "one_flop_mtbf_open_s": one_flop_mtbf_s(t0_open, exponent_open),
        "tau_sync_master_ps": taus["sync_master"] * 1e12,
        "tau_sync_slave_ps": taus["sync_slave"] * 1e12,
        "tau_gate_ps": taus["gate"] * 1e12,
        "tau_open_master_ps": taus["open_master"] * 1e12,
        "handover_gain": gain,
        "clock_to_q_ps": edges["closing"].clock_to_q_s * 1e12,
        "t0_close_s": t0_close,
        "runs": bench.runs,
        "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
