"""CPU time of each bench of a signoff run, summed over its runs, for the CI log and the README.

A command bench prints its own CPU seconds (cpu_s, its processes and every process it started). A deck
bench is one single-threaded ngspice, and its wall time stands for its CPU time: from the first file that
signoff wrote into its folder to the last file that the run wrote. Where more processes ran than there
were cores, that wall time is more than the CPU time, so the table errs high."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path


CPU_LINE = re.compile(r"^cpu_s = (\S+)$", re.M)


def run_seconds(folder):
    log = folder / "command.log"
    if log.exists():
        printed = CPU_LINE.findall(log.read_text())
        if printed:
            return float(printed[-1])
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else 0.0


def bench_minutes(report_folder):
    """{bench: (runs, minutes)} from the spec runs and the planted faults under one signoff run."""
    totals = defaultdict(lambda: [0, 0.0])
    for bench in sorted((report_folder / "spec").glob("*")):
        if not bench.is_dir():
            continue
        for run in bench.iterdir():
            if run.is_dir():
                totals[bench.name][0] += 1
                totals[bench.name][1] += run_seconds(run) / 60
    faults = report_folder / "faults"
    if faults.is_dir():
        for fault in faults.iterdir():
            if fault.is_dir():
                runs = {log.parent for log in fault.rglob("*.log") if log.parent != fault} or {fault}
                totals[f"fault {fault.name}"][0] += len(runs)
                totals[f"fault {fault.name}"][1] += sum(run_seconds(run) for run in runs) / 60
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report_folders", nargs="+", type=Path, help="build/signoff/NAME of each run")
    arguments = parser.parse_args()
    grand = 0.0
    print("| run | bench or check | runs | CPU-minutes |")
    print("|---|---|---|---|")
    for folder in arguments.report_folders:
        report = folder / "report.json"
        if not report.exists():
            sys.exit(f"{report} is missing: signoff did not finish")
        checks = json.loads(report.read_text())["checks"]
        for name, minutes in ((name, check["seconds"] / 60) for name, check in checks.items()
                              if name not in ("spec", "faults") and check["seconds"] > 0):
            print(f"| {folder.name} | {name} | 1 | {minutes:.1f} |")
            grand += minutes
        for name, (runs, minutes) in bench_minutes(folder).items():
            print(f"| {folder.name} | {name} | {runs} | {minutes:.1f} |")
            grand += minutes
    print(f"| all | | | {grand:.1f} |")


if __name__ == "__main__":
    main()
