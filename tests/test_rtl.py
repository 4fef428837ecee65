"""eadc_ctrl: Icarus testbench, synthesised netlist and the d_cosim library."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SUBCKT = (".subckt eadc_ctrl VDD VSS FREF FC RST_N PULSEP PULSEM RAMP_RST DV "
          "SIGN1 SIGN0 MAG3 MAG2 MAG1 MAG0 FC_RUN WINDOW_OPEN CLEAR WINDOW_SYNC")


def make(target):
    # under a parent make, a sub-make adds directory lines after the testbench summary
    return subprocess.run(["make", "--no-print-directory", "-f", "mk/rtl.mk", target], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def built():
    result = make("rtl")
    assert result.returncode == 0, result.stdout + result.stderr
    return BUILD


def test_spice_netlist(built):
    spice = (built / "eadc_ctrl.sp").read_text().splitlines()
    assert SUBCKT in spice
    cells = (built / "eadc_ctrl.cells").read_text().split()
    assert cells and all(cell.startswith("sky130_fd_sc_hd__") for cell in cells)

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    kit_ports = {}
    for line in kit.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            kit_ports[fields[1]] = len(fields) - 2

    used = {}
    for line in spice:
        if line.startswith("x"):
            fields = line.split()
            cell = fields[-1]
            assert len(fields) - 2 == kit_ports[cell], line
            used[cell] = used.get(cell, 0) + 1
    assert sorted(used) == cells

    # The two clock gates are the only latches
    assert used.get("sky130_fd_sc_hd__dlclkp_1") == 2
    assert not [cell for cell in used if re.match(r"sky130_fd_sc_hd__(dl|sdl|lpflow)", cell)
                and cell != "sky130_fd_sc_hd__dlclkp_1"]


def test_cosim_conversion(built):
    result = subprocess.run(["ngspice", "-b", "tests/cases/eadc_ctrl_cosim.cir"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert {"mag", "sign", "dv_late", "ramp_high", "release_ns", "dv_ns"} <= set(values), result.stdout

    # PULSEM at 600 ns and PULSEP at 680 ns: 16 counts, VINP above VINM
    assert values["mag"] == 8
    assert values["sign"] == 1
    assert values["dv_late"] == 1
    assert values["ramp_high"] == 1

    # FS rises at 2.5 us and releases the ramps on the same FREF edge, and DV rises one FS
    # period later (the d_cosim output delay is 1 ns). Both flops see the same delay, so the
    # release lands exactly one FS period ahead of DV, whatever the FC phase.
    assert 2500.0 <= values["release_ns"] <= 2502.0
    assert 4500.0 <= values["dv_ns"] <= 4502.0
    assert values["dv_ns"] - values["release_ns"] == pytest.approx(2000.0, abs=0.01)
