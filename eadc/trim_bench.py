"""Trim bench: untrimmed offset, the production trim at 27 C and 1.8 V, then the offset with the codes held."""

import os

from . import trim
from .core_bench import core_bench

TRIM_VDD, TRIM_TEMP = 1.8, 27.0


def corner():
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def trimmed_bench(conversions):
    """A core bench at 27 C and 1.8 V, its untrimmed offset measured and the production trim run."""
    bench = core_bench(os.environ["SIGNOFF_DIR"], conversions)
    bench.codes = dict(trim.UNTRIMMED)
    bench.start(TRIM_VDD, TRIM_TEMP)
    untrimmed = trim.offset_mv(bench)
    # logged before the search, so a failed trim still shows how far off the sample was
    print(f"# untrimmed offset {untrimmed:.3f} mV", flush=True)
    codes = trim.run(bench)
    return bench, untrimmed, codes


def main():
    bench, untrimmed, codes = trimmed_bench(60)
    trimmed = trim.offset_mv(bench)
    bench.start(*corner())
    held = trim.offset_mv(bench)
    figures = {
        "offset_untrimmed_mv": untrimmed, "offset_trimmed_mv": trimmed, "offset_held_mv": held,
        "otrim_code": codes.otrim, "gtrim_code": codes.gtrim, "trim_conversions": codes.conversions,
        "code15_fraction": codes.code15_fraction, "cpu_s_per_conversion": bench.cpu_s_per_conversion,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
