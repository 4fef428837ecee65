"""IREF away from 1 uA with the trim codes held, or with the neighbouring gain code held, and the words read
with IREF or FC missing."""

import sys

from . import measure, trim
from .convert_bench import LSB_INPUTS_MV, series, wrong
from .cosim_deck import core_bench
from .pins import VREF
from .tester import IREF_A, Environment, process_cpu_s
from .trim_bench import LAST_EDGE_MV, trimmed_bench

IREF_STEPS = (0.95, 1.05)
# A clock this slow never leaves its first level inside a run, which is FC held low at the pin
STOPPED_FC_HZ = 1e3
MISSING_INPUTS_MV = (-40.0, 40.0)


def label(value):
    return f"{value:g}".replace(".", "p").replace("-", "minus")


def held_series(bench, environment, scale):
    """The convert bench's series at this IREF with the codes held. Returns the wrong words, LSB and last edge."""
    cases = series()
    bench.start(environment.vdd, environment.temp, inputs=cases[0][:2], iref_a=scale * IREF_A)
    results = {case: bench.convert(case[0], case[1]) for case in cases}
    bench.finish()
    measured = {round((case[0] - case[1]) * 1000, 3): result for case, result in results.items()}
    low, high = (measured[mv] for mv in LSB_INPUTS_MV)
    return (sum(bool(wrong(case, result)) for case, result in results.items()),
            measure.lsb_mv(LSB_INPUTS_MV[0], low.dt_s, LSB_INPUTS_MV[1], high.dt_s),
            measured[LAST_EDGE_MV].last_edge_s * 1e9)


def missing_words(bench, environment, iref_a):
    bench.start(environment.vdd, environment.temp, inputs=(VREF + MISSING_INPUTS_MV[0] / 1000, VREF), iref_a=iref_a)
    words = [bench.convert(VREF + mv / 1000, VREF) for mv in MISSING_INPUTS_MV]
    bench.finish()
    return words


def neighbour(codes):
    """The gain code next to the trim's on the side of its guide, where a mismatch sample's trim may land."""
    return codes.gtrim + (1 if codes.guide > codes.gtrim else -1)


def main():
    environment = Environment.from_signoff()
    arguments = sys.argv[1:]
    if arguments not in ([], ["fc_stopped"], ["neighbour"]):
        raise SystemExit(f"unknown arguments {arguments}: give fc_stopped or neighbour")
    if arguments == ["fc_stopped"]:
        bench = core_bench(environment, 12, fc_hz=STOPPED_FC_HZ)
        words = missing_words(bench, environment, IREF_A)
        figures = {}
    else:
        bench, _, codes = trimmed_bench(environment, 80 if arguments else 60)
        if arguments == ["neighbour"]:
            # OTRIM found again at the held code by the trim's own walk
            gtrim = neighbour(codes)
            otrim = trim.recheck_offset(bench, gtrim, codes.otrim)
            bench.set_trim(otrim, gtrim)
            print(f"# held GTRIM {gtrim} with OTRIM {otrim} in place of the trim's GTRIM {codes.gtrim}")
        figures = {"otrim_code": bench.codes["otrim"], "gtrim_code": bench.codes["gtrim"]}
        for scale in IREF_STEPS:
            errors, lsb, edge = held_series(bench, environment, scale)
            figures.update({f"code_errors_iref_{label(scale)}": errors, f"lsb_mv_iref_{label(scale)}": lsb,
                            f"last_edge_ns_iref_{label(scale)}": edge})
        words = missing_words(bench, environment, 0.0)
    for mv, word in zip(MISSING_INPUTS_MV, words):
        print(f"# {mv:+g} mV: SIGN {word.sign} MAG {word.magnitude} DV {int(word.data_valid)}")
        figures[f"sign_{label(mv)}_mv"] = int(word.sign, 2)
        figures[f"magnitude_{label(mv)}_mv"] = word.magnitude
        figures[f"data_valid_{label(mv)}_mv"] = int(word.data_valid)
    figures["cpu_s"] = process_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
