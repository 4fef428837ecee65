"""Flow bench: the control logic through the stock OpenROAD flow, its violations, and its slack at the slow and fast corners."""

import math
import os
import re
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .tester import ROOT, process_cpu_s

CONFIG = ROOT / "flow" / "config.mk"
FLOW_BUILD = ROOT / "build" / "flow"
SDC = ROOT / "flow" / "eadc_ctrl.sdc"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 25 * 60
STA_TIMEOUT_S = 5 * 60
CORES = 2

# The stock deck runs without its front-end rules, npc.2 among them, and on four threads
DECK_CHANGES = ((r"^FEOL\s*=\s*false", "FEOL = true"), (r"^threads\(\d+\)", f"threads({CORES})"))

STA_SCRIPT = """read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
read_spef {results}/6_final.spef
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
"""


class ReportError(Exception):
    """A report that is missing, or holds no line that the bench can read."""


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no {what} line")
    return int(found[-1])


def route_violations(log, report):
    """Violations left after the last iteration of the detailed router, which its log counts and its
    report lists one by one."""
    count = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route violation")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count or report.strip() and not listed:
        raise ReportError(f"the router's log counts {count} violations and its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule in the check after detailed routing."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna")


def drc_violations(lyrdb):
    """Markers in KLayout's report database of the final GDS."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is no XML: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError("the DRC report has no item list")
    return len(items.findall("item"))


def slacks(log):
    """Worst setup and hold slack in ns, as the STA script printed them."""
    found = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack = (\S+)$", log, re.M)
        if not match:
            raise ReportError(f"no {kind} slack line")
        value = float(match[1])
        # OpenSTA gives a slack of 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{kind} slack {match[1]} is no path's slack")
        found[kind] = value
    return found


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, timeout_s):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            # make leaves its OpenROAD and KLayout children running when only make is stopped
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            sys.exit(f"{command[0]} ran past {timeout_s} s; see {log}")
    if status:
        sys.exit(f"{command[0]} failed with status {status}; see {log}")


def write_drc_deck(stock, path):
    """The stock KLayout deck with its front-end rules on, on the bench's two cores."""
    text = Path(stock).read_text()
    for old, new in DECK_CHANGES:
        if not re.search(old, text, re.M):
            sys.exit(f"{stock} has no line {old!r} to change")
        text = re.sub(old, new, text, flags=re.M)
    path.write_text(text)


def flow_variables(make, names):
    """Values of the flow's own variables, as its Makefile sets them."""
    text = subprocess.run([*make, *(f"print-{name}" for name in names)], capture_output=True, text=True,
                          check=True, timeout=60).stdout
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name)]
    if missing:
        sys.exit(f"the flow does not set {', '.join(missing)}")
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = os.environ["FLOW_HOME"]
    except KeyError as missing:
        sys.exit(f"{missing} is not set")
    # The flow works in build/flow, where `make routed` has already run it for the supply bench, so
    # that both judge one layout and the flow's own make runs only what is missing or out of date.
    work = FLOW_BUILD
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE",
             *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    variables = flow_variables(make, names)
    results, reports, logs = (Path(variables[name]) for name in names[:3])

    deck = work / "sky130hd_feol.lydrc"
    write_drc_deck(variables["KLAYOUT_DRC_FILE"], deck)
    make.append(f"KLAYOUT_DRC_FILE={deck}")

    run([*make, "finish", "drc"], folder / "flow.log", FLOW_TIMEOUT_S)

    figures = {}
    try:
        route_log = read(logs / "5_2_route.log")
        counts = {"route": route_violations(route_log, read(reports / "5_route_drc.rpt")),
                  "antenna": antenna_violations(route_log), "drc": drc_violations(read(reports / "6_drc.lyrdb"))}
        figures["violations"] = sum(counts.values())
        for corner in CORNERS:
            liberty = variables[f"{corner.upper()}_LIB_FILES"]
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, sdc=SDC))
            log = folder / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)], log, STA_TIMEOUT_S)
            for kind, value in slacks(read(log)).items():
                figures[f"{kind}_slack_{corner}_ns"] = value
    except ReportError as error:
        sys.exit(f"unread flow report: {error}")

    print("# violations: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    figures["cpu_s"] = process_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
