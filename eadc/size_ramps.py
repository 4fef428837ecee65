"""Sizes of the ramp core: mirror cell, ramp capacitors and reset switch."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eadc import gmid

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "sizing" / "ramps_tables.npz"

# targets
IREF = 1.0e-6
CELL_CURRENT = 0.06e-6
CODE7_CURRENT = 1.01e-6
MISMATCH_TARGET_PCT = 0.2
# The source segment of a stack carries more than its share of the Vt weight, and a ten-sample
# check has about 20 % error of its own, so the estimate must clear the target by this factor.
MISMATCH_MARGIN = 1.5
AVT_PFET = 5.856e-3
SEGMENT_L = 20.0
SEGMENT_W = 1.0
PIN_MIN_SS = 0.15
VDD_SS = 1.62
SLOPE = 0.5e6
# 2.0 pF and 0.65 % more, which centres the needed GTRIM between the passive-against-transistor
# crossings of the ramps deck (2.5 and 11.9 codes at 2.00 pF)
NODE_TT = 2.013e-12
# comparator gate below its crossing (comp_delay at tt)
GATE_LOAD = 66e-15
# wiring, switch and mirror drains of the extracted core
WIRE_LOAD = 145e-15
MIM_UNITS = 4
RON_MAX = 5e3
RON_TARGET = 2.2e3
RAMP_TOP = 0.66

# kit MIM per corner: area cap in F/um2 and perimeter cap in F/um
MIM = {"nom": (2.0e-15, 0.19e-15), "high": (2.23e-15, 0.212e-15), "low": (1.78e-15, 0.169e-15)}

SWEEPS = {
    "pfet_tt": dict(device="pfet_01v8", l=SEGMENT_L, w=SEGMENT_W, corner="tt", temp=27, vds=0.6),
    "pfet_ss": dict(device="pfet_01v8", l=SEGMENT_L, w=SEGMENT_W, corner="ss", temp=-40, vds=0.6,
                    vgs_max=1.62),
    "nfet_ss": dict(device="nfet_01v8", l=0.5, w=1.0, corner="ss", temp=-40, vds=0.05, vgs_max=1.62),
}


def tables():
    """Sweep tables, cached under build/ because every sweep reloads the kit."""
    signature = repr(sorted(SWEEPS.items()))
    if CACHE.exists():
        stored = np.load(CACHE)
        if str(stored["signature"]) == signature:
                return {name: {key.split("|")[1]: stored[key] for key in stored.files if key.startswith(name + "|")}
                    for name in SWEEPS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(gmid.sweep, **args) for name, args in SWEEPS.items()}
        result = {name: future.result() for name, future in futures.items()}
    CACHE.parent.mkdir(parents=True, exist_ok=True)
    flat = {f"{name}|{key}": np.asarray(value) for name, table in result.items() for key, value in table.items()}
    np.savez(CACHE, signature=signature, **flat)
    return result


def mirror_cell(sweep_tt, sweep_ss):
    """Fewest series segments whose cell meets the matching target with IREF above the floor."""
    rows = []
    for segments in range(2, 7):
        # a stack of n segments at I behaves as one segment at n times I
        equivalent = segments * CELL_CURRENT
        gm_id = gmid.at(sweep_tt, "id", equivalent, "gm_id")
        vsg_ss = gmid.at(sweep_ss, "id", equivalent, "vgs")
        cell_area = segments * SEGMENT_L * SEGMENT_W
        area_on = CODE7_CURRENT / CELL_CURRENT * cell_area
        sigma_pct = 100 * gm_id * AVT_PFET * math.sqrt(2 / area_on)
        rows.append(dict(segments=segments, gm_id=gm_id, sigma_pct=sigma_pct, pin_ss=VDD_SS - vsg_ss,
                         area_on=area_on))
    for row in rows:
        if row["sigma_pct"] * MISMATCH_MARGIN <= MISMATCH_TARGET_PCT and row["pin_ss"] >= PIN_MIN_SS:
            return row, rows
    raise RuntimeError("no mirror cell meets both the matching target and the IREF floor")


def unit_capacitance(side, corner="nom"):
    area_cap, perimeter_cap = MIM[corner]
    return area_cap * side ** 2 + perimeter_cap * 4 * side


def ramp_capacitor():
    other = GATE_LOAD + WIRE_LOAD
    unit = (NODE_TT - other) / MIM_UNITS
    area_cap, perimeter_cap = MIM["nom"]
    side = round((-4 * perimeter_cap + math.sqrt((4 * perimeter_cap) ** 2 + 4 * area_cap * unit)) / (2 * area_cap), 2)
    codes = {}
    for corner in MIM:
        node = MIM_UNITS * unit_capacitance(side, corner) + other
        codes[corner] = (node * SLOPE / IREF - 0.80) / 0.03
    return side, other, codes


def switch_width(sweep_ss):
    """NMOS width at L = 0.5 um for Ron at ss_cold with the ramp at ground."""
    current = gmid.at(sweep_ss, "vgs", VDD_SS, "id")
    ron_unit = 0.05 / current
    width = max(0.42, math.ceil(ron_unit / RON_TARGET * 10) / 10)
    return width, ron_unit / width


def main():
    sweep = tables()
    cell, candidates = mirror_cell(sweep["pfet_tt"], sweep["pfet_ss"])
    side, other, codes = ramp_capacitor()
    switch, ron = switch_width(sweep["nfet_ss"])

    print("Mirror cell candidates (W = 1 um segments of L = 20 um)")
    print("| segments | gm/ID tt (1/V) | area on at code 7 (um2) | sigma dI/I (%) | IREF at ss_cold (V) |")
    print("|---|---|---|---|---|")
    for row in candidates:
        print(f"| {row['segments']} | {row['gm_id']:.2f} | {row['area_on']:.0f} | {row['sigma_pct']:.3f} "
              f"| {row['pin_ss']:.3f} |")
    print()
    print("Sizes used in the SPICE")
    print("| device | size | reason |")
    print("|---|---|---|")
    print(f"| mirror cell | {cell['segments']} x pfet_01v8 W = {SEGMENT_W:g} L = {SEGMENT_L:g} in series "
          f"| sigma {cell['sigma_pct']:.3f} % at gm/ID {cell['gm_id']:.1f} |")
    print("| cascodes | pfet_01v8_lvt L = 1, W = 10 um a uA, gate on IREF | lvt threshold leaves the cell its Vsd |")
    print(f"| cells a ramp | base 13 1/3, legs 1/2 1 2 4 | {CELL_CURRENT * 1e6:.2f} uA a cell |")
    print(f"| reference | 16 2/3 cells | {IREF * 1e6:.1f} uA |")
    print(f"| MIM unit | {MIM_UNITS} x cap_mim_m3_1 {side:g} x {side:g} um a ramp "
          f"| {unit_capacitance(side) * 1e15:.0f} fF each, {other * 1e15:.0f} fF of other load |")
    print(f"| reset switch | nfet_01v8 and pfet_01v8 W = {switch:g} L = 0.5 "
          f"| Ron {ron / 1e3:.2f} kohm at ss_cold |")
    print()
    print("| cap corner | GTRIM for 0.5 V/us |")
    print("|---|---|")
    for corner, code in codes.items():
        print(f"| {corner} | {code:.2f} |")
    if min(codes.values()) < 2 or max(codes.values()) > 13:
        raise SystemExit("a cap corner is within two codes of the GTRIM range end")
    if ron > RON_MAX:
        raise SystemExit("reset switch above its on-resistance limit")


if __name__ == "__main__":
    main()
