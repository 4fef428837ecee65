"""Model trim bench: one mismatch sample's blocks characterized into the core model, the production trim
run on the model, and the trimmed sample's whole transfer over the FC phase."""

from . import model, trim
from .model_bench import transfer_figures
from .pins import OTRIM_RANGE
from .tester import Environment, process_cpu_s


def main():
    environment = Environment.from_signoff()
    nominal, parameters = model.characterize(environment, range(OTRIM_RANGE[0], OTRIM_RANGE[1] + 1), model.GAIN_CODES)
    converter = model.Converter(environment.folder / "trim", parameters)
    untrimmed = trim.offset_mv(converter)
    print(f"offset_untrimmed_mv = {untrimmed:.6g}", flush=True)
    try:
        codes = trim.run(converter)
    except trim.TrimFailed as failure:
        # the sample stays in the record as a failed trim
        print(f"# the production trim failed: {failure}")
        print(f"trim_failed = 1\ncpu_s = {process_cpu_s():.6g}")
        return
    for code, weight in sorted(codes.weights.items()):
        print(f"# GTRIM {code}: code-15 fraction {weight.fraction:g}")
    print(f"# guide {codes.guide:.2f}, OTRIM {codes.otrim}, GTRIM {codes.gtrim}, {codes.conversions} conversions")
    trimmed = trim.offset_mv(converter)
    figures = {"trim_failed": 0, "offset_trimmed_mv": trimmed, "otrim": codes.otrim, "gtrim": codes.gtrim,
               "gtrim_nearest_slope": nominal, "trim_conversions": codes.conversions}
    figures.update(transfer_figures(environment.folder / "transfer", parameters, codes.gtrim, codes.otrim))
    figures["cpu_s"] = process_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
