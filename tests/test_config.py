import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def configuration():
    return tomllib.loads((ROOT / "signoff/eadc.toml").read_text())


def test_supply_bench_holds_every_routed_cell_extracted(rtl_build):
    used = set((rtl_build / "eadc_ctrl_routed.cells").read_text().split())
    assert used, "the routed netlist lists no cells"
    config = configuration()
    supply = next(bench for bench in config["bench"] if bench["name"] == "supply")
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    assert used <= set(supply["cell"]), sorted(used - set(supply["cell"]))
    assert used <= extracted, sorted(used - extracted)


def test_configuration_includes_the_lock():
    assert configuration()["include"] == "signoff/eadc.limits.toml"
