"""Start-up bench: the trimmed core powered up from 0 V with IREF from a sink, RST_N released soon after the
supply ramp, and every conversion after it read at one input until the bias has settled."""

import math
import statistics

from . import measure
from .pins import VREF
from .tester import FREF_HALF_S, Environment, PowerUp, fref_edges, process_cpu_s
from .trim_bench import trimmed_bench

RAMP_S = 1e-6
RELEASE_AFTER_S = 1e-6
# RST_N changes this long before an FREF edge, as in the other benches
RELEASE_LEAD_S = 50e-9
INPUT_MV = -42.5
CONVERSIONS = 100
# The settled reference is the median of the last conversions, and a conversion has settled within a tenth
# of an LSB of it (0.5 mV at the input)
SETTLED_TAIL = 10
TOLERANCE_S = 1e-9
IREF_TOLERANCE_V = 1e-3


def release_time(ramp_s, after_s):
    """RST_N in step with FREF, just before the first FREF edge at least after_s past the end of the ramp."""
    edges = fref_edges(int((ramp_s + after_s) / FREF_HALF_S) + 4)
    return next(edge for edge in edges if edge >= ramp_s + after_s) - RELEASE_LEAD_S


def settled_from(flags):
    """Index of the first of the trailing run of true flags, or None where the last flag is false."""
    index = len(flags)
    while index > 0 and flags[index - 1]:
        index -= 1
    return index if index < len(flags) else None


def main():
    environment = Environment.from_signoff()
    bench, _, codes = trimmed_bench(environment, CONVERSIONS + 8)
    power_up = PowerUp(RAMP_S, release_time(RAMP_S, RELEASE_AFTER_S))
    vinp = VREF + INPUT_MV / 1000
    bench.start(environment.vdd, environment.temp, inputs=(vinp, VREF), power_up=power_up)
    conversions = [bench.convert(vinp, VREF) for _ in range(CONVERSIONS)]
    bench.finish()

    iref = bench.session.vector("v(iref)")
    iref_at = [measure.value_at(bench.time, iref, conversion.start_s) for conversion in conversions]
    words = [(conversion.sign, conversion.magnitude) for conversion in conversions]
    dts = [conversion.dt_s if None not in (conversion.edge_plus_s, conversion.edge_minus_s) else float("nan")
           for conversion in conversions]
    for index, (conversion, word, dt, level) in enumerate(zip(conversions, words, dts, iref_at)):
        print(f"# {index:3d} start {conversion.start_s * 1e6:8.3f} us  SIGN {word[0]} MAG {word[1]:2d} "
              f"DV {int(conversion.data_valid)}  dT {dt * 1e9:9.3f} ns  IREF pin {level:.4f} V")

    tail = dts[-SETTLED_TAIL:]
    if any(math.isnan(dt) for dt in tail):
        raise SystemExit("a conversion near the end of the run lost a comparator edge")
    settled_dt = statistics.median(tail)
    settled_word = words[-1]
    by_dt = settled_from([abs(dt - settled_dt) <= TOLERANCE_S for dt in dts])
    by_word = settled_from([word == settled_word for word in words])
    final_iref = float(iref[-1])
    by_iref = settled_from(abs(iref - final_iref) <= IREF_TOLERANCE_V)
    if by_dt is None or by_word is None or by_iref is None:
        raise SystemExit("the run ended before the converter settled: lengthen it")
    first = max(by_dt, by_word)
    figures = {
        "otrim_code": codes.otrim, "gtrim_code": codes.gtrim,
        "first_sign": int(conversions[0].sign, 2), "first_magnitude": conversions[0].magnitude,
        "first_data_valid": int(conversions[0].data_valid),
        "settled_sign": int(settled_word[0], 2), "settled_magnitude": settled_word[1],
        "settled_dt_ns": settled_dt * 1e9, "settled_tail_spread_ns": (max(tail) - min(tail)) * 1e9,
        "words_unsettled": sum(word != settled_word for word in words),
        "settled_conversion": first,
        "settle_us": (conversions[first].start_s - RAMP_S) * 1e6,
        "iref_pin_v": final_iref, "iref_settle_us": (bench.time[by_iref] - RAMP_S) * 1e6,
        "release_us": power_up.release_s * 1e6, "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
