"""Agree bench: the pulse time difference of the transistor core against the core model with block
parameters of the same corner, at 17 inputs across the window and the same codes."""

from . import model
from .cosim_deck import core_bench
from .pins import VREF
from .tester import Environment, process_cpu_s

INPUTS_MV = [-80.0 + 10.0 * index for index in range(17)]


def time_errors(transistor, modelled):
    """dT of the model less that of the transistors, ns, input by input."""
    if len(transistor) != len(modelled) or not transistor:
        raise ValueError("the two runs must hold the same inputs")
    errors = []
    for circuit, core_model in zip(transistor, modelled):
        if (circuit.vinp, circuit.vinm) != (core_model.vinp, core_model.vinm):
            raise ValueError("the two runs converted different inputs")
        errors.append((core_model.dt_s - circuit.dt_s) * 1e9)
    return errors


def main():
    environment = Environment.from_signoff()
    nominal, parameters = model.characterize(environment)
    plan = [(VREF + difference / 1000, VREF, nominal, 0) for difference in INPUTS_MV]
    modelled = model.convert(environment.folder / "model", parameters, plan)

    bench = core_bench(environment, len(plan))
    bench.codes = {"otrim": 0, "gtrim": nominal}
    bench.start(environment.vdd, environment.temp, inputs=plan[0][:2])
    transistor = [bench.convert(vinp, vinm) for vinp, vinm, _, _ in plan]

    errors = time_errors(transistor, modelled)
    print(f"# GTRIM {nominal}, OTRIM 0; input mV | transistor dT ns | model dT ns | difference ns")
    for difference, circuit, core_model, error in zip(INPUTS_MV, transistor, modelled, errors):
        print(f"# {difference:+6.1f} | {circuit.dt_s * 1e9:+9.3f} | {core_model.dt_s * 1e9:+9.3f} | {error:+7.3f}")
    figures = {
        "time_error_ns": max(abs(error) for error in errors),
        "time_error_mean_ns": sum(errors) / len(errors),
        "cpu_s_per_conversion": bench.cpu_s_per_conversion,
        "cpu_s": process_cpu_s(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
