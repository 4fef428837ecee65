"""Each device group's share of the comparator's input offset: a copy of eadc_comp with a known gate
offset on one group at a time, the trip point's shift per volt, times the group's Pelgrom sigma."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .tester import ROOT, Environment, corner_header

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_pr/spice"
TEST_OFFSET_V = 0.005
VIN = 0.3


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    devices: tuple
    matched: bool
    about: str


# One side of each matched pair carries the test offset. A matched pair's sigma is that of the
# difference of its two devices; any other group's is that of its own devices against nominal.
GROUPS = (
    Group("pair", ("xpair_input",), True, "input pair, 120/1"),
    Group("cascode", ("xcas_input",), True, "lvt drain cascodes, 8/1"),
    Group("load", ("xload_copy",), True, "load mirror, 8/6"),
    Group("stage2", ("xstage2",), False, "second-stage lvt NMOS, 1/0.5"),
    Group("stage2_load", ("xstage2_load1",), False, "second-stage load unit, 4/2"),
    Group("tail", ("xtail",), False, "tail, 32 units of 4/2"),
    Group("trim_units", ("xdac5",), True, "trim units of bit 5 against bits 0 to 4 at code 0, 32 of 1/4"),
    Group("trim_bias", ("xdac_ref_copy",), True, "trim reference mirror, 4/4"),
)


def vth_slope(model, width_um, length_um):
    """The kit's Vth mismatch coefficient (V um) of the bin that holds a finger of this size."""
    text = (KIT_SPICE / f"sky130_fd_pr__{model}__tt.pm3.spice").read_text()
    bins = re.split(r"^\.model ", text, flags=re.M)[1:]
    for body in bins:
        limits = {key: float(value) for key, value in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", body)}
        slope = re.search(r"vth0 = \{.*?AGAUSS\(0,1\.0,1\)\*\((\w+)/sqrt", body)
        if not slope or len(limits) < 4:
            continue
        if limits["lmin"] <= length_um * 1.0001e-6 < limits["lmax"] and limits["wmin"] <= width_um * 1.0001e-6 < limits["wmax"]:
            corner = (KIT_SPICE / f"sky130_fd_pr__{model}__mismatch.corner.spice").read_text()
            value = re.search(rf"^\.param {slope.group(1)}\s*=\s*(\S+)", corner, re.M)
            return float(value.group(1))
    raise SystemExit(f"no bin of {model} holds a {width_um} by {length_um} um finger")


def device_line(subckt, name):
    for line in subckt.splitlines():
        if line.split()[:1] == [name]:
            return line
    raise SystemExit(f"eadc_comp has no device {name}")


def group_sigma(subckt, group):
    fields = device_line(subckt, group.devices[0]).split()
    model = fields[5].removeprefix("sky130_fd_pr__")
    size = dict(re.findall(r"\b(w|l|nf)=(\S+)", " ".join(fields[6:])))
    width, length, fingers = float(size["w"]), float(size["l"]), float(size.get("nf", 1))
    area = width * length * len(group.devices)
    slope = vth_slope(model, width / fingers, length)
    return slope / math.sqrt(area) * (math.sqrt(2) if group.matched else 1.0)


def offset_copy(subckt):
    """eadc_comp with a gate source in front of every device of every group."""
    lines = []
    for line in subckt.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            line = line.replace("eadc_comp", "eadc_comp_offset", 1)
        for group in GROUPS:
            if fields and fields[0] in group.devices:
                gate = fields[2]
                fields[2] = f"{fields[0]}_gate"
                line = " ".join(fields)
                lines.append(f"v{fields[0]} {fields[0]}_gate {gate} dc 0")
        lines.append(line)
    return "\n".join(lines)


def deck(environment, subckt):
    runs = []
    for group in [None, *GROUPS]:
        name = group.name if group else "none"
        if group:
            runs += [f"alter v.xdut.v{device} dc = {TEST_OFFSET_V}" for device in group.devices]
        runs += ["dc vramp 0.27 0.33 0.0005", "meas dc coarse when v(out)=$&half rise=1",
                 "let lo = coarse - 0.0012", "let hi = coarse + 0.0012", "dc vramp $&lo $&hi 0.00002",
                 f"meas dc trip_{name} when v(out)=$&half rise=1", f"print trip_{name}", "destroy all"]
        if group:
            runs += [f"alter v.xdut.v{device} dc = 0" for device in group.devices]
    return f"""comp_share: eadc_comp with a gate offset on one device group at a time
.include "{corner_header(environment, environment.folder)}"
.temp {environment.temp}
.include "{environment.netlist}"
.include "{ROOT}/spice/eadc_mirror.sp"
{offset_copy(subckt)}

vdd vdd 0 {environment.vdd}
iref iref 0 1u
rref iref 0 10g
rhold iref hold 1e15
vhold hold 0 0
vgt_on gt_on 0 {environment.vdd}
vrp irp 0 0.3
vrm irm 0 0.3
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror
vin vin 0 {VIN}
vramp ramp 0 {VIN}
xdut vdd 0 ramp vin out pbias 0 0 0 0 0 0 eadc_comp_offset
xload vdd 0 out 0 load_q eadc_pulse

.control
set num_threads=1
let half = {environment.vdd / 2}

* IREF held at the voltage its source gave it, so that no DC point falls back to gmin stepping
op
let iref_volts = v(iref)
alter vhold dc = iref_volts
alter rhold = 1
destroy all

{chr(10).join(runs)}
.endc
.end
"""


def main():
    environment = Environment.from_signoff()
    source = (ROOT / "spice/eadc_comp.sp").read_text()
    subckt = re.search(r"^\.subckt eadc_comp .*?^\.ends eadc_comp", source, re.M | re.S).group(0)
    path = environment.folder / "comp_share.sp"
    path.write_text(deck(environment, subckt))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=environment.folder)
    (environment.folder / "comp_share.log").write_text(run.stdout + run.stderr)
    trips = {name: float(value) for name, value in re.findall(r"^trip_(\w+)\s*=\s*(\S+)", run.stdout, re.M)}
    wanted = ["none", *(group.name for group in GROUPS)]
    if run.returncode != 0 or set(trips) != set(wanted) or re.search(r"^Error", run.stdout + run.stderr, re.M):
        sys.exit(f"comp_share: the offset runs did not finish, see {path.parent}/comp_share.log")

    total = 0.0
    print("# group | devices | sigma (mV) | trip shift per gate volt | share (mV)")
    for group in GROUPS:
        gain = (trips[group.name] - trips["none"]) / TEST_OFFSET_V
        sigma = group_sigma(subckt, group)
        share = abs(gain) * sigma * 1e3
        total += share ** 2
        print(f"# {group.name} | {group.about} | {sigma * 1e3:.3f} | {gain:+.4f} | {share:.3f}")
        print(f"share_{group.name}_mv = {share:.4f}")
    print(f"share_total_mv = {math.sqrt(total):.4f}")
    print(f"share_two_comparators_mv = {math.sqrt(2 * total):.4f}")


if __name__ == "__main__":
    main()
