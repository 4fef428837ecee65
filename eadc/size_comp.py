"""Sizes of eadc_comp from gm/ID tables, printed beside the values in spice/eadc_comp.sp."""

import re
import sys

from eadc import gmid

NETLIST = gmid.ROOT / "spice" / "eadc_comp.sp"

# targets
AVT_PFET = 5.86e-3 * 1e-6          # V m, pfet_01v8
PAIR_SIGMA = 0.535e-3              # V, one device, from the 2.2 mV pair line shared by both sides
SIDE_CURRENT = 1.0e-6              # A per input device at balance
TRIM_STEP = 0.37e-3                # V per code
VDD_MIN = 1.62
VIN_HIGH = 0.38
RES_SHEET = 325.0                  # ohm per square, res_high_po
DEGENERATION_LENGTH = 45.0         # um at w = 1


def netlist_sizes():
    """Return {instance: {w, l}} read from the comparator netlist."""
    sizes = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"^(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            sizes[match.group(1)] = {"w": float(match.group(2)), "l": float(match.group(3))}
    return sizes


def main():
    sizes = netlist_sizes()
    if "xmpa" not in sizes:
        raise RuntimeError(f"no input pair in {NETLIST}")
    pair = sizes["xmpa"]

    # pair area from the offset line
    area = (AVT_PFET / PAIR_SIGMA) ** 2 * 1e12

    # operating point of the pair at tt and at ss_cold
    typical = gmid.sweep("pfet_01v8", pair["l"], w=pair["w"], corner="tt", temp=27, vds=0.6)
    cold = gmid.sweep("pfet_01v8", pair["l"], w=pair["w"], corner="ss", temp=-40, vds=0.6)
    hot = gmid.sweep("pfet_01v8", pair["l"], w=pair["w"], corner="ff", temp=85, vds=0.6)
    gm_id = {name: gmid.at(table, "id", SIDE_CURRENT, "gm_id")
             for name, table in (("tt", typical), ("ss_cold", cold), ("ff_hot", hot))}
    vsg_cold = gmid.at(cold, "id", SIDE_CURRENT, "vgs")

    # degeneration and trim unit
    resistance = RES_SHEET * DEGENERATION_LENGTH
    gm = gm_id["tt"] * SIDE_CURRENT
    unit = TRIM_STEP / (2 * (1 / gm + resistance))
    headroom = VDD_MIN - VIN_HIGH - vsg_cold - SIDE_CURRENT * resistance

    # step spread over corners, first order
    spread = {}
    for name, value in gm_id.items():
        scale = {"tt": 1.0, "ss_cold": 1.138, "ff_hot": 0.852}[name]
        spread[name] = 2 * unit * (1 / (value * SIDE_CURRENT) + resistance * scale) * 1e3

    rows = [
        ("pair area per device", f"{area:.0f} um2", f"{pair['w'] * pair['l']:.0f} um2 (xmpa {pair['w']:g}/{pair['l']:g})"),
        ("pair gm/ID tt, ss_cold, ff_hot", " ".join(f"{v:.1f}" for v in gm_id.values()) + " 1/V", ""),
        ("pair Vsg at ss_cold", f"{vsg_cold:.3f} V", ""),
        ("degeneration", f"{resistance / 1e3:.1f} kohm", f"xra l={sizes['xra']['l']:g}" if "xra" in sizes else "missing"),
        ("tail headroom at VIN 0.38 V, ss_cold", f"{headroom * 1e3:.0f} mV", f"xmp1 {sizes['xmp1']['w']:g}/{sizes['xmp1']['l']:g}"),
        ("trim unit current", f"{unit * 1e9:.2f} nA", f"xmp6 {sizes['xmp6']['w']:g}/{sizes['xmp6']['l']:g}, 32 units in xmnd"),
        ("trim step tt, ss_cold, ff_hot", " ".join(f"{v:.3f}" for v in spread.values()) + " mV", "first order, res corners included"),
    ]
    width = max(len(row[0]) for row in rows)
    print(f"{'quantity':<{width}}  {'sized':<22}  netlist")
    for name, value, used in rows:
        print(f"{name:<{width}}  {value:<22}  {used}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
