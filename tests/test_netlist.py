"""eadc/netlist.py on small hand-written netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "eadc" / "netlist.py"


def run(netlist, tmp_path):
    output = tmp_path / "out.sp"
    cells = tmp_path / "out.cells"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / netlist), "-o", str(output), "--cells", str(cells)],
        capture_output=True, text=True, timeout=120)
    return result, output, cells


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines()
            if line.startswith("x")}


def test_port_order_power_and_constant(tmp_path):
    result, output, cells = run("netlist_tiny.v", tmp_path)
    assert result.returncode == 0, result.stderr
    spice = output.read_text()

    assert ".subckt tiny VDD VSS A B1 B0 Y Q" in spice.splitlines()
    assert spice.rstrip().endswith(".ends tiny")

    instances = instance_lines(spice)
    # nand2_1 is A B VGND VNB VPB VPWR Y in the kit, and Y is merged with the port
    assert instances["x1"] == ["A", "B1", "VSS", "VSS", "VDD", "VDD", "Y", "sky130_fd_sc_hd__nand2_1"]
    # dfrtp_1 is CLK D RESET_B VGND VNB VPB VPWR Q, with D tied to the supply
    assert instances["xinner_flop"] == ["B0", "VDD", "inner_reset", "VSS", "VSS", "VDD", "VDD", "Q",
                                        "sky130_fd_sc_hd__dfrtp_1"]
    # conb_1 is VGND VNB VPB VPWR HI LO, and the unused LO gets a node of its own
    tie = instances["x2"]
    assert tie[:5] == ["VSS", "VSS", "VDD", "VDD", "inner_reset"]
    assert tie[5] not in ("VDD", "VSS", "inner_reset")

    assert cells.read_text().split() == [
        "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("netlist, message", [
    ("netlist_unknown_cell.v", "unknown cell sky130_fd_sc_hd__nand7_1"),
    ("netlist_open_input.v", "input B of instance _1_"),
    ("netlist_joined_ports.v", "joined by an assign"),
])
def test_bad_netlist_fails(tmp_path, netlist, message):
    result, output, _ = run(netlist, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text((CASES / "netlist_tiny.v").read_text().replace("  );\n", "", 1))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(broken), "-o", str(tmp_path / "broken.sp")],
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "netlist.py: error" in result.stderr
