"""Merge the parallel transistors of an extracted netlist into one device a group, fingers kept as nf.

Magic writes every drawn finger of the matched core as a transistor of its own, which more than doubles
the model evaluations of every transient that holds the core. Devices with the same model, length, gate,
bulk and pair of diffusion nets are one device electrically, so they are written as one with their
widths and junctions summed. Capacitors and every other line pass through unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
JUNCTIONS = ("ad", "as", "pd", "ps")


def parameters(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", text)}


def merge(lines):
    merged, output, devices_in = OrderedDict(), [], 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            output.append(line)
            continue
        devices_in += 1
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if set(values) - {"w", "l", "nf", *JUNCTIONS}:
            raise SystemExit(f"unexpected parameter in: {line}")
        flipped = source < drain
        key = (model, values["l"], gate, bulk, *sorted((drain, source)))
        group = merged.get(key)
        if group is None:
            merged[key] = group = {"w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                   "drain": source if flipped else drain, "source": drain if flipped else source}
            output.append(key)
        group["w"] += values["w"]
        group["nf"] += int(values.get("nf", 1))
        swap = (drain != group["drain"])
        group["ad"] += values["as" if swap else "ad"]
        group["as"] += values["ad" if swap else "as"]
        group["pd"] += values["ps" if swap else "pd"]
        group["ps"] += values["pd" if swap else "ps"]

    text, count = [], 0
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, length, gate, bulk = item[:4]
        group = merged[item]
        count += 1
        text.append(f"XM{count} {group['drain']} {gate} {group['source']} {bulk} {model} w={group['w']:.6g} l={length:g} "
                    f"nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return text, devices_in, count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    lines = open(arguments.netlist).read().splitlines()
    text, devices_in, devices_out = merge(lines)
    header = f"* {arguments.output}: written by layout/merge_parallel.py from {arguments.netlist}, parallel transistors merged"
    open(arguments.output, "w").write("\n".join([header, *text]) + "\n")
    print(f"{devices_in} transistors into {devices_out}", file=sys.stderr)


if __name__ == "__main__":
    main()
