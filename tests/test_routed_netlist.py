"""eadc/routed_netlist.py on a small routed netlist and its SPEF."""

import subprocess
import sys
from pathlib import Path

import pytest

from eadc.routed_netlist import SpefError, bit_of, read_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routed"


def run(tmp_path, netlist=CASES / "tiny.v", spef=CASES / "tiny.spef", ports=CASES / "tiny_ports.sp"):
    output = tmp_path / "out.sp"
    cells = tmp_path / "out.cells"
    result = subprocess.run(
        [sys.executable, "-m", "eadc.routed_netlist", str(netlist), "--spef", str(spef), "--ports", str(ports),
         "-o", str(output), "--cells", str(cells)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, output, cells


def edited(tmp_path, name, old, new):
    path = CASES / name
    text = path.read_text()
    assert old in text
    changed = tmp_path / name
    changed.write_text(text.replace(old, new, 1))
    return changed


def test_spef_names():
    assert bit_of(r"count\[0\]") == ("count[0]", None)
    assert bit_of("MAG[3]") == ("MAG", 3)
    assert bit_of(r"fc_gate\.enable") == ("fc_gate.enable", None)
    assert bit_of(r"bank\[1\][2]") == ("bank[1]", 2)


def test_spef_capacitance():
    spef = read_spef(CASES / "tiny.spef")
    assert spef.design == "tiny"
    assert len(spef.nets) == 12
    # Coupling capacitors count whole on each of their nets
    assert spef.nets[("clknet_0_CLK", None)] == pytest.approx(3.5e-15)
    assert spef.nets[("state[0]", None)] == pytest.approx(4.0e-15)
    assert spef.nets[("D", 1)] == pytest.approx(0.8e-15)
    assert ("ANTENNA_1", "DIODE", "sky130_fd_sc_hd__diode_2") in spef.connections[("gate.enable", None)]


def test_routed_conversion(tmp_path):
    result, output, cells = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert ".subckt tiny VDD VSS CLK RST_N D1 D0 Q OUT1 OUT0" in lines
    assert lines[-1] == ".ends tiny"

    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert instances["xclkbuf_0_CLK"] == ["CLK", "VSS", "VSS", "VDD", "VDD", "clknet_0_CLK", "sky130_fd_sc_hd__clkbuf_4"]
    assert instances["xstate_0___DFF_PN0"][:3] == ["clknet_0_CLK", "D0", "net1"]
    # ha_1 is A B VGND VNB VPB VPWR COUT SUM, and SUM has no load and no SPEF net
    assert instances["x3"] == ["gate_enable", "net2", "VSS", "VSS", "VDD", "VDD", "OUT1", "_1_", "sky130_fd_sc_hd__ha_1"]
    # The antenna diode comes from the SPEF alone
    assert instances["xANTENNA_1"] == ["gate_enable", "VSS", "VSS", "VDD", "VDD", "sky130_fd_sc_hd__diode_2"]
    assert not any("TAP" in name or "FILLER" in name for name in instances)

    wires = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cwire_")}
    assert wires == {"CLK": "2f", "clknet_0_CLK": "3.5f", "state_0_": "4f", "net1": "1f", "RST_N": "0.6f",
                     "D0": "1.2f", "D1": "0.8f", "gate_enable": "2.5f", "net2": "0.2f", "OUT1": "0.9f",
                     "OUT0": "0.7f", "Q": "1.1f"}
    assert all(line.split()[2] == "VSS" for line in lines if line.startswith("cwire_"))

    assert cells.read_text().split() == [
        "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkdlybuf4s15_1",
        "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__diode_2",
        "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *3 0.001\n", "*D_NET *3 0.002\n", "capacitances sum to"),
    ("1 *8:X 0.0005\n", "1 *8:X 0.0O05\n", "is no number"),
    ("*RES\n1 *11:HI *10:B 1\n*END\n", "*RES\n1 *11:HI *10:B 1\n", "has no *END"),
    ("*D_NET *5 0.0002", "*D_NET *55 0.0002", "*55 is not in the name map"),
    ("*D_NET D[1] 0.0008", "*D_NET D[2] 0.0008", "net D[2] of"),
    ("*D_NET D[1] 0.0008", "*D_NET D[0] 0.0008", "net D[0] is given twice"),
    ('*DESIGN "tiny"', '*DESIGN "other"', "SPEF of other"),
    ("*I *11:HI O *D sky130_fd_sc_hd__conb_1", "*I *16:HI O *D sky130_fd_sc_hd__conb_1", "*16 is not in the name map"),
    ("*I *11:HI O *D sky130_fd_sc_hd__conb_1", "*I *15:HI O *D sky130_fd_sc_hd__fill_2", "instance FILLER_0_5 on net net2"),
    ("*C_UNIT 1 PF\n", "", "*D_NET before *C_UNIT"),
    ("*SPEF", "SPEF", "is not a SPEF file"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    result, output, _ = run(tmp_path, spef=edited(tmp_path, "tiny.spef", old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_routed_net_without_spef_fails(tmp_path):
    spef = edited(tmp_path, "tiny.spef", "*D_NET Q 0.0011", "*D_NET Q_unused 0.0011")
    spef.write_text(spef.read_text().split("*D_NET Q_unused")[0])
    result, output, _ = run(tmp_path, spef=spef)
    assert result.returncode != 0
    assert "no capacitance for the routed nets Q" in result.stderr
    assert not output.exists()


def test_port_order_mismatch_fails(tmp_path):
    ports = edited(tmp_path, "tiny_ports.sp", " OUT1 OUT0", " OUT1 OUT0 SPARE")
    result, output, _ = run(tmp_path, ports=ports)
    assert result.returncode != 0
    assert "differ from" in result.stderr and "SPARE" in result.stderr
    assert not output.exists()


def test_missing_spef_fails(tmp_path):
    result, output, _ = run(tmp_path, spef=tmp_path / "absent.spef")
    assert result.returncode != 0
    assert "absent.spef" in result.stderr
    assert not output.exists()


def test_spef_reader_refuses_verilog():
    with pytest.raises(SpefError, match="is not a SPEF file"):
        read_spef(CASES / "tiny.v")
