"""Convert bench: the production trim, then a series of codes, over-range and over-speed cases with the
codes held at the corner's supply and temperature."""

from . import measure
from .pins import VREF
from .tester import Environment, process_cpu_s
from .trim_bench import LAST_EDGE_MV, trimmed_bench

CENTRES_MV = [2.5, 7.5, 22.5, 37.5, 52.5, 67.5, 77.5]
LSB_INPUTS_MV = (-67.5, 67.5)
SHORT_INPUT_MV = 40.0
# (VINP, VINM, expected word); VINP at 0.55 V is followed at once by two inputs below VINM
OVER_RANGE = [
    (0.0, VREF, ("10", 15)),
    (0.005, VREF, ("10", 15)),
    (VREF, 0.0, ("01", 15)),
    (0.55, VREF, ("01", 15)),
    (VREF - 0.0225, VREF, None),
    (VREF - 0.0075, VREF, None),
]


def series():
    cases = [(VREF + sign * mv / 1000, VREF, None) for mv in CENTRES_MV for sign in (1, -1)]
    return cases + [(VREF + LAST_EDGE_MV / 1000, VREF, None)] + OVER_RANGE


def wrong(case, result):
    vinp, vinm, expected = case
    if not result.data_valid:
        return True
    return measure.code_error(expected or (vinp - vinm) * 1000, result.sign, result.magnitude)


def main():
    environment = Environment.from_signoff()
    bench, _, _ = trimmed_bench(environment, 100)
    pending = list(series())
    bench.start(environment.vdd, environment.temp, short_plan=True, inputs=pending[0][:2])
    errors, short_cases, measured = 0, 0, {}
    done = []
    while pending:
        if bench.next_high_s() < 0.99e-6:
            # FS cut short: the right word or the over-speed word
            short = bench.convert(VREF + SHORT_INPUT_MV / 1000, VREF)
            done.append(("short", short))
            short_cases += 1
            continue
        case = pending.pop(0)
        done.append((case, bench.convert(case[0], case[1])))
    bench.finish()
    if not short_cases:
        raise RuntimeError("the FREF plan gave no short FS high half inside the series")
    for case, result in done:
        if case == "short":
            bad = not result.data_valid or ((result.sign, result.magnitude) != ("00", 0)
                                            and measure.code_error(SHORT_INPUT_MV, result.sign, result.magnitude))
        else:
            bad = wrong(case, result)
            measured[round((case[0] - case[1]) * 1000, 3)] = result
        errors += bad
        label = "short FS" if case == "short" else f"VINP {case[0]:.4f} VINM {case[1]:.4f}"
        print(f"# {label}: SIGN {result.sign} MAG {result.magnitude} DV {int(result.data_valid)}{' wrong' if bad else ''}")
    low, high = (measured[mv] for mv in LSB_INPUTS_MV)
    figures = {
        "code_errors": errors,
        "lsb_mv": measure.lsb_mv(LSB_INPUTS_MV[0], low.dt_s, LSB_INPUTS_MV[1], high.dt_s),
        "last_edge_ns": measured[LAST_EDGE_MV].last_edge_s * 1e9,
        "short_fs_cases": short_cases,
        "cpu_s_per_conversion": bench.cpu_s_per_conversion,
        "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
