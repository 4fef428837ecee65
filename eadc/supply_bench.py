"""Supply bench: the whole macro on transistors, logic as C-extracted kit cells, one conversion per
magnitude code with signs alternating, split over eight ngspice processes.

This bench runs at ngspice's default reltol of 1e-3 with device bypass, which halves its run time. The core
benches showed the pulse-former latch setting early at that tolerance with 5 ns time steps. FC keeps the steps
here below 1 ns, but the bench has not been compared with a run at 1e-4."""

import json
import os
import subprocess
import sys
from pathlib import Path

from . import measure
from .core_bench import FC_HZ, RELEASE_S, ROOT, WORD_NODES, ConversionBench, corner_header, sources
from .trim import VREF

PARTS = 8
CODES_PER_PART = 2
LOGIC_NETLIST = ROOT / "build/rtl/eadc_ctrl.sp"
# Nominal codes: the schematic at tt needs no offset trim, and GTRIM 7 sits nearest 0.5 V/us.
OTRIM, GTRIM = 0, 7
IDLE_WINDOW_S = (0.2e-6, RELEASE_S)
# The ramps are released on FC, so FC must run before the first FS rising edge, which the logic
# puts at the third FREF rising edge after RST_N is released (3.25 us). FC starts shortly before it
# because a 200 MHz clock costs most of this bench's run time.
FC_START_S = 3.1e-6


def deck_text(models, netlist, edge_count, supply):
    loads = "\n".join(f"xload_{node} {node} 0 0 VDDB VDDB {node}_load sky130_fd_sc_hd__inv_1" for node in ["dv", *WORD_NODES])
    half = 0.5 / FC_HZ
    return f"""eadc whole macro on transistors
.include "{models}"
.include "{netlist}"
.include "{ROOT}/spice/eadc_ramps.sp"
.include "{ROOT}/spice/eadc_core.sp"
.include "{ROOT}/spice/eadc_top.sp"
.include "{LOGIC_NETLIST}"
.param supply={supply:.6g}
.option temp=27 reltol=1e-3 bypass=1

vbench VDDB 0 dc {{supply}}
{sources(edge_count, driver_supply="VDDB")}
* FC through two inverters, held low through the idle window
vfc fc_source 0 pulse(0 {{supply}} {FC_START_S:.9g} 50p 50p {half - 50e-12:.6g} {2 * half:.9g})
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
    step_s = 1e-9
    lead_in_s = 2.6e-6
    first_in_lead_in = True


def codes(part):
    """Code centres of this part's magnitudes, VINP above VINM for even magnitudes."""
    return [(magnitude + 0.5) * measure.LSB_MV * (1 if magnitude % 2 == 0 else -1)
            for magnitude in range(part * CODES_PER_PART, (part + 1) * CODES_PER_PART)]


def run_part(part):
    folder = Path(os.environ["SIGNOFF_DIR"], f"part{part}")
    folder.mkdir(parents=True, exist_ok=True)
    edge_count = 4 * (CODES_PER_PART + 4) + 16
    models = corner_header(folder)

    def write_deck(supply):
        deck = folder / "top.sp"
        deck.write_text(deck_text(models, os.environ["SIGNOFF_NETLIST"], edge_count, supply))
        return deck

    bench = SupplyBench(folder, write_deck, edge_count)
    bench.codes = {"otrim": OTRIM, "gtrim": GTRIM}
    first = VREF + codes(part)[0] / 1000
    bench.start(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), inputs=(first, VREF))
    time, current = bench.time, -bench.session.vector("i(vsupply)")
    idle = measure.average(time, current, *IDLE_WINDOW_S)
    for difference in codes(part):
        result = bench.convert(VREF + difference / 1000, VREF)
        print(f"# {difference:+.1f} mV: SIGN {result.sign} MAG {result.magnitude}", file=sys.stderr)
    bench.finish()
    errors = 0
    for difference, result in zip(codes(part), bench.conversions):
        errors += (not result.data_valid) or measure.code_error(difference, result.sign, result.magnitude)
    first, last = bench.conversions[0].start_s, bench.edges[bench.fs_index]
    time, current = bench.session.vector("time"), -bench.session.vector("i(vsupply)")
    charge = measure.average(time, current, first, last) * (last - first)
    words = [f"{result.sign}/{result.magnitude}/{int(result.data_valid)}" for result in bench.conversions]
    return {"charge": charge, "seconds": last - first, "idle_a": idle, "errors": int(errors), "words": words,
            "cpu_s": bench.cpu_s, "conversions": len(bench.conversions)}


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "part":
        print(json.dumps(run_part(int(sys.argv[2]))))
        return
    parts = [subprocess.Popen([sys.executable, "-m", "eadc.supply_bench", "part", str(part)], cwd=ROOT,
                              stdout=subprocess.PIPE, text=True) for part in range(PARTS)]
    results = []
    for part, process in enumerate(parts):
        out, _ = process.communicate()
        if process.returncode != 0:
            raise SystemExit(f"supply part {part} failed with exit code {process.returncode}")
        results.append(json.loads(out.strip().splitlines()[-1]))
    for part, result in enumerate(results):
        print(f"# part {part}: codes {codes(part)} read {' '.join(result['words'])}")
    conversions = sum(result["conversions"] for result in results)
    figures = {
        "idd_ua": sum(result["charge"] for result in results) / sum(result["seconds"] for result in results) * 1e6,
        "code_errors": sum(result["errors"] for result in results),
        "idd_idle_ua": sum(result["idle_a"] for result in results) / len(results) * 1e6,
        "cpu_s_per_conversion": sum(result["cpu_s"] for result in results) / conversions,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
