"""Sizes of eadc_comp from gm/ID tables, printed beside the values in spice/eadc_comp.sp."""

import math
import re
import sys

from eadc import gmid

NETLIST = gmid.ROOT / "spice" / "eadc_comp.sp"

# kit Vth mismatch coefficients of the bins used, V um
SLOPE_PFET = 5.856e-3
SLOPE_NFET = 3.356e-3

# offset lines of one comparator, V
PAIR_LINE = 0.75e-3
LOAD_LINE = 0.65e-3

# operating point
UNIT_CURRENT = 124e-9              # one PBIAS unit at IREF = 1 uA
TRIM_STEP = 0.33e-3                # V per code at tt, two trim units a code
VDD_MIN = 1.62
VIN_HIGH = 0.38


def netlist_sizes():
    """Return {instance: {w, l, nf}} and the count of tail units, read from the comparator netlist."""
    sizes = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"^(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)(?:\s+nf=(\d+))?", line)
        if match:
            sizes[match.group(1)] = {"w": float(match.group(2)), "l": float(match.group(3)),
                                     "nf": int(match.group(4) or 1)}
    return sizes


def main():
    sizes = netlist_sizes()
    for name in ("xpair_input", "xload_copy", "xtail", "xdac_diode"):
        if name not in sizes:
            raise RuntimeError(f"no {name} in {NETLIST}")
    pair, load = sizes["xpair_input"], sizes["xload_copy"]
    tail_units = sizes["xtail"]["nf"]
    reference_units = sizes["xdac_diode"]["nf"]
    side_current = tail_units * UNIT_CURRENT / 2

    # pair area from its line, for the difference of the two devices
    pair_area = 2 * (SLOPE_PFET / PAIR_LINE) ** 2

    # pair at tt, ss_cold and ff_hot, well tied to the source
    finger = pair["w"] / pair["nf"]
    tables = {name: gmid.sweep("pfet_01v8", pair["l"], w=finger, corner=corner, temp=temp, vds=0.3)
              for name, corner, temp in (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 85))}
    finger_current = side_current / pair["nf"]
    gm_id = {name: gmid.at(table, "id", finger_current, "gm_id") for name, table in tables.items()}
    vsg_cold = gmid.at(tables["ss_cold"], "id", finger_current, "vgs")
    gm_pair = gm_id["tt"] * side_current

    # load mirror area: its Vt difference reaches the input through gm_load over gm_pair
    load_table = gmid.sweep("nfet_01v8", load["l"], w=load["w"] / load["nf"], corner="tt", temp=27, vds=0.3)
    gm_load = gmid.at(load_table, "id", side_current / load["nf"], "gm_id") * side_current
    load_area = 2 * (SLOPE_NFET * gm_load / gm_pair / LOAD_LINE) ** 2

    # trim unit, two units a code step
    trim_unit = TRIM_STEP * gm_pair / 2
    trim_steps = {name: 2 * trim_unit / (value * side_current) * 1e3
                  for name, value in gm_id.items()}

    rows = [
        ("pair area per device", f"{pair_area:.0f} um2",
         f"{pair['w'] * pair['l']:.0f} um2 (xpair_input {pair['w']:g}/{pair['l']:g}, nf={pair['nf']})"),
        ("pair current per side", f"{side_current * 1e6:.2f} uA", f"{tail_units} tail units of {UNIT_CURRENT * 1e9:.0f} nA"),
        ("pair gm/ID tt, ss_cold, ff_hot", " ".join(f"{value:.1f}" for value in gm_id.values()) + " 1/V", ""),
        ("load mirror area", f"{load_area:.0f} um2",
         f"{load['w'] * load['l']:.0f} um2 (xload_copy {load['w']:g}/{load['l']:g}, nf={load['nf']})"),
        ("tail Vsd at VIN 0.38 V, ss_cold", f"{(VDD_MIN - VIN_HIGH - vsg_cold) * 1e3:.0f} mV", "pair Vsg with no body effect"),
        ("trim unit current", f"{trim_unit * 1e9:.2f} nA",
         f"{UNIT_CURRENT / reference_units * 1e9:.2f} nA ({reference_units} reference units share one tail unit)"),
        ("trim step tt, ss_cold, ff_hot", " ".join(f"{value:.3f}" for value in trim_steps.values()) + " mV",
         "first order, at the sized unit"),
    ]
    width = max(len(row[0]) for row in rows)
    print(f"{'quantity':<{width}}  {'sized':<22}  netlist")
    for name, value, used in rows:
        print(f"{name:<{width}}  {value:<22}  {used}")
    if not math.isfinite(pair_area + load_area + trim_unit):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
