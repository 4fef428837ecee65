"""Logic bench: the self-checking testbench of eadc_ctrl around the real-number core model, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .tester import ROOT, process_cpu_s

SOURCES = ["tb/eadc_ctrl_tb.sv", "rtl/eadc_model.sv", "rtl/eadc_clock_gate.sv", "rtl/eadc_ctrl.sv", "rtl/eadc_sync.sv"]
FIGURES = ("failures", "unknown_outputs")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    pass


def figures(log):
    """failures and unknown_outputs from the testbench's log, which must end on its summary line."""
    lines = log.strip().splitlines()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {len(values)} lines of {name}")
        found[name] = int(values[0])
    summary = SUMMARY.match(lines[-1]) if lines else None
    if not summary:
        raise BenchError("the testbench did not end on its summary line")
    if int(summary.group(2)) != found["failures"]:
        raise BenchError(f"the summary gives {summary.group(2)} failed checks, the figure {found['failures']}")
    if int(summary.group(1)) + found["failures"] == 0:
        raise BenchError("the testbench ran no check")
    return found


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "eadc_ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "eadc_ctrl_tb",
                            *SOURCES], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    (folder / "eadc_ctrl_tb.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    # the testbench exits 1 on a failed check, and anything else is a crash
    if result.returncode not in (0, 1) or (result.returncode == 1) != (found["failures"] > 0):
        raise BenchError(f"vvp exited with {result.returncode} and {found['failures']} failed checks")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set: a command bench runs under signoff"))
    try:
        found = run(folder)
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
    for line in (folder / "eadc_ctrl_tb.log").read_text().splitlines():
        if line.startswith("FAIL"):
            print(f"# {line}")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {process_cpu_s():.6g}")


if __name__ == "__main__":
    main()
