"""Trim bench: untrimmed offset, the production trim at 27 C and 1.8 V, then the offset and the +80 mV edge
with the codes held at the corner's supply and temperature."""

import sys

from . import trim
from .cosim_deck import core_bench
from .pins import UNTRIMMED, VREF
from .tester import Environment, process_cpu_s

TRIM_VDD, TRIM_TEMP = 1.8, 27.0
LAST_EDGE_MV = 80.0


def trimmed_bench(environment, conversions, untrimmed=False):
    """A core bench at 27 C and 1.8 V with the production trim run, and the untrimmed offset if asked for."""
    bench = core_bench(environment, conversions)
    bench.codes = dict(UNTRIMMED)
    bench.start(TRIM_VDD, TRIM_TEMP)
    offset = None
    if untrimmed:
        offset = trim.offset_mv(bench)
        # printed before the search, so that a failed trim still shows how far off the sample was
        print(f"offset_untrimmed_mv = {offset:.6g}", flush=True)
    try:
        codes = trim.run(bench)
    except trim.TrimFailed as failure:
        sys.exit(f"the production trim failed: {failure}")
    for code, weight in sorted(codes.weights.items()):
        print(f"# GTRIM {code}: magnitudes {weight.magnitudes} at {trim.GAIN_INPUT_MV:g} mV, "
              f"code-15 fraction {weight.fraction:g}")
    print(f"# guide {codes.guide:.2f}, OTRIM {codes.otrim}, GTRIM {codes.gtrim}, {codes.conversions} conversions")
    return bench, offset, codes


def main():
    environment = Environment.from_signoff()
    bench, _, codes = trimmed_bench(environment, 40, untrimmed=True)
    trimmed = trim.offset_mv(bench)
    bench.start(environment.vdd, environment.temp)
    held = trim.offset_mv(bench)
    edge = bench.convert(VREF + LAST_EDGE_MV / 1000, VREF)
    figures = {
        "offset_trimmed_mv": trimmed, "offset_held_mv": held, "last_edge_ns": edge.last_edge_s * 1e9,
        "otrim_code": codes.otrim, "gtrim_code": codes.gtrim, "trim_conversions": codes.conversions,
        "code15_fraction": codes.weights[codes.gtrim].fraction, "cpu_s_per_conversion": bench.cpu_s_per_conversion,
        "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
