"""gm/ID tables of SKY130 devices from ngspice DC sweeps."""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "vth", "vdsat")


def kit_models(corner):
    """SPICE lines that load the kit's MOS models at one process corner (tt, ss, ff, sf, fs)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's device models cannot be found")
    folder = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise FileNotFoundError(f"kit models not found: {folder}")

    # The models alone load in about a second, against about 5 s for the whole .lib section.
    names = [f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom",
             "models_global", "models_fet"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {folder / name}.spice" for name in names]
    return "\n".join(lines)


def _deck(device, l, w, corner, temp, vds, vsb, vgs_max, step, data):
    polarity = -1.0 if device.startswith("pfet") else 1.0
    inner = f"m.x1.msky130_fd_pr__{device}"
    params = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
    saves = " ".join(f"@{inner}[{p}]" for p in params)
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return f"""gm/ID sweep of {device}
{kit_models(corner)}
.temp {temp}
vd d 0 {polarity * vds}
vg g 0 0
vb b 0 {-polarity * vsb}
x1 d g 0 b sky130_fd_pr__{device} w={w} l={l} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc vg 0 {polarity * vgs_max} {polarity * step}
wrdata {data} {saves}
quit
.endc
.end
"""


def sweep(device, l, w=10.0, corner="tt", temp=27, vds=0.6, vsb=0.0, vgs_max=1.8, step=0.005):
    """Sweep |Vgs| of one device at fixed |Vds| and |Vsb|; return a dict of numpy arrays (magnitudes)."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    BUILD.mkdir(parents=True, exist_ok=True)
    tag = f"{device}_{corner}_{temp}_l{l}_w{w}_vds{vds}_vsb{vsb}".replace("-", "m")
    deck = BUILD / f"{tag}.sp"
    data = BUILD / f"{tag}.dat"
    if data.exists():
        data.unlink()
    deck.write_text(_deck(device, l, w, corner, temp, vds, vsb, vgs_max, step, data))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILD, capture_output=True, text=True)
    if run.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    raw = np.loadtxt(data, skiprows=1)
    if raw.ndim != 2 or raw.shape[0] < 10:
        raise RuntimeError(f"ngspice printed no sweep into {data}")
    table = {name: np.abs(raw[:, i]) for i, name in enumerate(COLUMNS)}
    table["w"] = w
    table["l"] = l
    return derive(table)


def derive(table):
    """Add gm_id, id_w, cgg_w and ft to a sweep table."""
    current = np.maximum(table["id"], 1e-18)
    table["gm_id"] = table["gm"] / current
    table["id_w"] = table["id"] / table["w"]
    table["cgg_w"] = table["cgg"] / table["w"]
    table["ft"] = table["gm"] / (2 * np.pi * np.maximum(table["cgg"], 1e-21))
    return table


def at(table, key, value, column):
    """Interpolate column at the point where table[key] equals value (key must be monotonic)."""
    x = table[key]
    y = table[column]
    order = np.argsort(x)
    if not x.min() <= value <= x.max():
        raise ValueError(f"{key} = {value} is outside the sweep ({x.min():.3g} to {x.max():.3g})")
    return float(np.interp(value, x[order], y[order]))
