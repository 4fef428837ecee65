"""Supply bench: the whole macro on transistors, the routed logic as C-extracted kit cells with its wire
capacitance, one conversion per magnitude code with signs alternating, split over several ngspice processes.

FC runs only from 400 ns after FS rises to the end of the high half, and is a DC level the rest of the time,
where nothing that FC reaches depends on the code: in the low half the FC gate is shut, and early in the high
half the window has not opened yet. The charge that FC draws in a low half is measured once with the macro held
in reset (the same state of the FC gate), the charge of the first 400 ns of a high half once with FC running
and stopped there, and both are added to every conversion."""

import json
import subprocess
import sys
import time as clock

from . import measure
from .pins import VREF
from .session import Session
from .tester import (FREF_HALF_S, RELEASE_S, ROOT, WORD_NODES, ConversionBench, Environment, corner_header,
                     fref_edges, level_includes, process_cpu_s, sources)

PARTS = 4
CODES_PER_PART = 4
LOGIC_NETLIST = ROOT / "build/rtl/eadc_ctrl_routed.sp"
LEVELS = ["eadc_ramps", "eadc_core", "eadc_top"]
# Nominal codes: the schematic at tt needs no offset trim, and GTRIM 7 sits nearest 0.5 V/us.
OTRIM, GTRIM = 0, 7
FC_HZ = 200e6 * (1 + 1 / 1600)
# The bench runs at reltol 1e-3 in place of signoff's 1e-4, which halves its cost. It is kept only while
# `supply_check` gives the same words and a current within 1 % at signoff's own options.
RELTOL = 1e-3
# FC stops this long after FS falls, low.
FC_MARGIN_S = 10e-9
# FC starts this long after FS rises. At tt the first pulse edge of the bench's codes (77.5 mV below
# VREF) comes about 530 ns after FS rises, so the window opens some 25 FC periods later.
FC_QUIET_S = 400e-9
# FC runs at least this long before a pulse edge opens the window (ten periods, for the synchroniser)
WINDOW_MARGIN_S = 50e-9
FC_EDGE_S = 50e-12
# FS first rises on the third FREF rising edge after RST_N is released.
FIRST_FS_RISE = 3
IDLE_WINDOW_S = (0.2e-6, RELEASE_S)
# The FC charge of a low half: two microseconds in reset, FC stopped and then running.
FC_PART_WINDOWS_S = ((1.0e-6, 2.0e-6), (2.0e-6, 3.0e-6))


def fc_windows(edges):
    """Where FC runs in the bench: each FS high half less its first FC_QUIET_S."""
    return [(rise + FC_QUIET_S, rise + 2 * FREF_HALF_S + FC_MARGIN_S) for rise in fs_rises(edges)]


def fs_rises(edges):
    """FS rising edges, from the FREF plan and the logic's reset release."""
    rising = [edge for index, edge in enumerate(edges) if index % 2 == 0]
    after = [edge for edge in rising if edge > RELEASE_S]
    return after[FIRST_FS_RISE - 1::2]


def fc_pwl(windows, supply):
    """A clock at FC_HZ that runs inside the windows and stays low outside them. Its edges keep the phase
    of one free-running clock, so the FC phase steps from one conversion to the next as it would."""
    period = 1 / FC_HZ
    points = ["0 0"]
    for start, stop in windows:
        first = int(start / period) + 1
        last = int(stop / period)
        for cycle in range(first, last):
            rise = cycle * period
            points += [f"{rise:.12g} 0", f"{rise + FC_EDGE_S:.12g} {supply}",
                       f"{rise + period / 2:.12g} {supply}", f"{rise + period / 2 + FC_EDGE_S:.12g} 0"]
    return " ".join(points)


def deck_text(models, netlist, edge_count, supply, fc_windows, release=True, reltol=RELTOL):
    loads = "\n".join(f"xload_{node} {node} 0 0 VDDB VDDB {node}_load sky130_fd_sc_hd__inv_1" for node in ["dv", *WORD_NODES])
    stimulus = sources(edge_count, driver_supply="VDDB", held_in_reset=not release)
    return f"""eadc whole macro on transistors
.include "{models}"
.include "{netlist}"
{level_includes(netlist, LEVELS)}
.include "{LOGIC_NETLIST}"
.param supply={supply:.6g}
.option temp=27 klu{f" reltol={reltol:g}" if reltol else ""}

vbench VDDB 0 dc {{supply}}
{stimulus}
* FC through two inverters, running in the FS high halves only
vfc fc_source 0 pwl({fc_pwl(fc_windows, supply)})
xfc1 fc_source 0 0 VDDB VDDB fc_bar sky130_fd_sc_hd__inv_2
xfc2 fc_bar 0 0 VDDB VDDB fc sky130_fd_sc_hd__inv_2
xrstn rstn_source 0 0 VDDB VDDB rstn_bar sky130_fd_sc_hd__inv_1
xrstn2 rstn_bar 0 0 VDDB VDDB rstn sky130_fd_sc_hd__inv_1

xtop VDD 0 IREF gt0 gt1 gt2 gt3 ot0 ot1 ot2 ot3 ot4 ot5 vinp vinm fref fc rstn dv {" ".join(WORD_NODES)} eadc_top
{loads}

.save i(vsupply) v(xtop.ramp_rst) v(xtop.pulsep) v(xtop.pulsem) v(dv) {" ".join(f"v({node})" for node in WORD_NODES)}
.end
"""


class SupplyBench(ConversionBench):
    pulse_nodes = ("xtop.pulsep", "xtop.pulsem")
    reset_node = "xtop.ramp_rst"


def codes(part, count=CODES_PER_PART):
    """Code centres of this part's magnitudes, VINP above VINM for even magnitudes."""
    return [(magnitude + 0.5) * measure.LSB_MV * (1 if magnitude % 2 == 0 else -1)
            for magnitude in range(part * CODES_PER_PART, part * CODES_PER_PART + count)]


def run_part(environment, part, count=CODES_PER_PART, free_running=False, name=None, reltol=RELTOL):
    folder = environment.folder / (name or f"part{part}")
    folder.mkdir(parents=True, exist_ok=True)
    edge_count = 4 * (count + 4) + 16
    models = corner_header(environment, folder)
    edges = fref_edges(edge_count)
    windows = fc_windows(edges)
    if free_running:
        windows = [(0.0, edges[-1])]

    def write_deck(supply):
        deck = folder / "top.sp"
        deck.write_text(deck_text(models, environment.netlist, edge_count, supply, windows, reltol=reltol))
        return deck

    bench = SupplyBench(folder, write_deck, edge_count)
    bench.codes = {"otrim": OTRIM, "gtrim": GTRIM}
    first = VREF + codes(part, count)[0] / 1000
    bench.start(environment.vdd, environment.temp, inputs=(first, VREF))
    if not any(start < bench.edges[bench.fs_index + 2] < stop for start, stop in windows):
        raise SystemExit(f"part {part}: FC does not run at the FS falling edge at {bench.edges[bench.fs_index + 2]:.4g} s")
    time, current = bench.time, -bench.session.vector("i(vsupply)")
    idle = measure.average(time, current, *IDLE_WINDOW_S)
    for difference in codes(part, count):
        result = bench.convert(VREF + difference / 1000, VREF)
        print(f"# {difference:+.1f} mV: SIGN {result.sign} MAG {result.magnitude}", file=sys.stderr)
    bench.finish()
    errors = 0
    for difference, result in zip(codes(part, count), bench.conversions):
        errors += (not result.data_valid) or measure.code_error(difference, result.sign, result.magnitude)
        opened = min(edge for edge in (result.edge_plus_s, result.edge_minus_s, float("inf")) if edge is not None)
        if not free_running and opened - result.start_s < FC_QUIET_S + WINDOW_MARGIN_S:
            raise SystemExit(f"part {part}: the window opened {(opened - result.start_s) * 1e9:.0f} ns after FS rose, "
                             f"before FC had run {WINDOW_MARGIN_S * 1e9:.0f} ns")
    first, last = bench.conversions[0].start_s, bench.edges[bench.fs_index]
    time, current = bench.session.vector("time"), -bench.session.vector("i(vsupply)")
    charge = measure.average(time, current, first, last) * (last - first)
    words = [f"{result.sign}/{result.magnitude}/{int(result.data_valid)}" for result in bench.conversions]
    return {"charge": charge, "seconds": last - first, "idle_a": idle, "errors": int(errors), "words": words,
            "cpu_s": bench.cpu_s, "conversions": len(bench.conversions)}


def run_fc_part(environment):
    """The charge that FC draws in one low half, from the macro held in reset with FC stopped and running."""
    folder = environment.folder / "fc"
    folder.mkdir(parents=True, exist_ok=True)
    models = corner_header(environment, folder)
    deck = folder / "fc.sp"
    stop = FC_PART_WINDOWS_S[1][1]
    deck.write_text(deck_text(models, environment.netlist, 8, environment.vdd, [FC_PART_WINDOWS_S[1]], release=False))
    session = Session(folder / "ngspice.log")
    session.load(deck)
    session.command(f"option temp={environment.temp:.6g}")
    used = clock.process_time()
    session.run_until(stop, step_s=SupplyBench.step_s, limit_s=stop)
    cpu_s = clock.process_time() - used
    time, current = session.vector("time"), -session.vector("i(vsupply)")
    stopped, running = (measure.average(time, current, *window) for window in FC_PART_WINDOWS_S)
    return {"charge": (running - stopped) * 2 * FREF_HALF_S, "cpu_s": cpu_s}


def run_fc_high_part(environment):
    """The charge that FC draws in the first FC_QUIET_S of a high half, where the window is still shut: the
    first conversion after reset at zero input with FC running there, against the second with FC stopped."""
    folder = environment.folder / "fc_high"
    folder.mkdir(parents=True, exist_ok=True)
    models = corner_header(environment, folder)
    edge_count = 24
    first, second = fs_rises(fref_edges(edge_count))[:2]

    def write_deck(supply):
        deck = folder / "top.sp"
        deck.write_text(deck_text(models, environment.netlist, edge_count, supply,
                                  [(first - FC_MARGIN_S, first + FC_QUIET_S)]))
        return deck

    bench = SupplyBench(folder, write_deck, edge_count)
    bench.codes = {"otrim": OTRIM, "gtrim": GTRIM}
    bench.start(environment.vdd, environment.temp)
    bench.run_to(second + FC_QUIET_S + 20e-9)
    time = bench.time
    for node in SupplyBench.pulse_nodes:
        for rise in (first, second):
            if measure.first_crossing(time, bench.session.vector(node), environment.vdd / 2, rise, rise + FC_QUIET_S):
                raise SystemExit(f"fc_high: {node} rose within {FC_QUIET_S * 1e9:.0f} ns of FS rising at {rise:.4g} s")
    current = -bench.session.vector("i(vsupply)")
    running, stopped = (measure.average(time, current, rise, rise + FC_QUIET_S) for rise in (first, second))
    return {"charge": (running - stopped) * FC_QUIET_S, "cpu_s": bench.cpu_s}


def run_parts(names):
    processes = {name: subprocess.Popen([sys.executable, "-m", "eadc.supply_bench", "part", name], cwd=ROOT,
                                        stdout=subprocess.PIPE, text=True) for name in names}
    results = {}
    for name, process in processes.items():
        out, _ = process.communicate()
        if process.returncode != 0:
            raise SystemExit(f"supply part {name} failed with exit code {process.returncode}")
        results[name] = json.loads(out.strip().splitlines()[-1])
    return results


def supply_check():
    """The supply bench's two levers against two conversions without them: FC in the high halves only
    with the low halves' FC charge added, against FC free-running, and reltol 1e-3 against signoff's
    options (FC gated the same way in both)."""
    results = run_parts(["fc", "fc_high", "gated", "free", "signoff"])
    added = results.pop("fc")["charge"] + results.pop("fc_high")["charge"]
    current = {name: (result["charge"] + (name != "free") * result["conversions"] * added) / result["seconds"]
               for name, result in results.items()}
    for name, result in results.items():
        print(f"# {name}: words {' '.join(result['words'])}, {current[name] * 1e6:.4f} uA, {result['cpu_s']:.0f} CPU seconds")
    for name in ("free", "signoff"):
        reference = results[name]
        print(f"idd_against_{name}_pct = {(current['gated'] - current[name]) / current[name] * 100:.4g}")
        print(f"words_differing_from_{name} = {sum(a != b for a, b in zip(results['gated']['words'], reference['words']))}")


def main():
    environment = Environment.from_signoff()
    if not LOGIC_NETLIST.exists():
        raise SystemExit(f"{LOGIC_NETLIST.relative_to(ROOT)} is missing: make routed builds it")
    if len(sys.argv) == 3 and sys.argv[1] == "part":
        part = sys.argv[2]
        if part == "fc":
            result = run_fc_part(environment)
        elif part == "fc_high":
            result = run_fc_high_part(environment)
        elif part in ("gated", "free", "signoff"):
            result = run_part(environment, 0, count=2, free_running=part == "free", name=part,
                              reltol=None if part == "signoff" else RELTOL)
        else:
            result = run_part(environment, int(part))
        print(json.dumps(result))
        return
    if sys.argv[1:] == ["check"]:
        supply_check()
        return
    results = run_parts([str(part) for part in range(PARTS)] + ["fc", "fc_high"])
    fc, fc_high = results.pop("fc"), results.pop("fc_high")
    for name, result in results.items():
        print(f"# part {name}: codes {codes(int(name))} read {' '.join(result['words'])}")
    conversions = sum(result["conversions"] for result in results.values())
    charge = sum(result["charge"] for result in results.values()) + conversions * (fc["charge"] + fc_high["charge"])
    seconds = sum(result["seconds"] for result in results.values())
    figures = {
        "idd_ua": charge / seconds * 1e6,
        "code_errors": sum(result["errors"] for result in results.values()),
        "idd_idle_ua": sum(result["idle_a"] for result in results.values()) / len(results) * 1e6,
        "fc_low_half_pc": fc["charge"] * 1e12,
        "fc_quiet_high_half_pc": fc_high["charge"] * 1e12,
        "cpu_s_per_conversion": sum(result["cpu_s"] for result in results.values()) / conversions,
        "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
