"""Model bench: the core model with this corner's block parameters, its transfer swept across the
window at every FC phase, for DNL, missing codes and the widths of the +0 and -0 codes."""

from . import measure, model, transfer
from .pins import VREF
from .tester import Environment, process_cpu_s

# Code 15 begins at 15 LSB, and the gain code nearest 0.5 V/us leaves the LSB up to 6 % above 5 mV
SWEEP_MV = 90.0
STEP_MV = 0.1


def sweep_inputs():
    count = round(2 * SWEEP_MV / STEP_MV)
    return [-SWEEP_MV + index * STEP_MV for index in range(count + 1)]


def transfer_figures(folder, parameters, gtrim, otrim):
    """DNL, missing codes and the zero codes' widths of the model's transfer at these codes."""
    # each input once at every phase, as the FC phase steps between conversions
    inputs = sweep_inputs()
    plan = [(VREF + difference / 1000, VREF, gtrim, otrim) for difference in inputs for _ in range(model.PHASES)]
    results = model.convert(folder, parameters, plan, pulses=False)
    if not all(result.data_valid for result in results):
        raise SystemExit("a conversion of the sweep ended without DV")

    width_sets, worst_dnl, zero_widths = [], (None, 0.0, None), {word: [] for word in transfer.ZERO_CODES}
    table = ["input_mv,phase,word"]
    for phase in range(model.PHASES):
        words = [measure.word_index(result.sign, result.magnitude) for result in results[phase::model.PHASES]]
        table += [f"{difference:.2f},{phase},{word}" for difference, word in zip(inputs, words)]
        widths = transfer.code_widths(inputs, words)
        width_sets.append(widths)
        errors = transfer.dnl(widths)
        word, value = transfer.worst(errors)
        mean = sum(widths.get(code, 0.0) for code in transfer.WINDOW) / len(transfer.WINDOW)
        print(f"# phase {phase}/{model.PHASES}: mean width {mean:.4f} mV, worst DNL {value:+.3f} LSB at word "
              f"{word:+.1f}, +0 {widths.get(0.5, 0.0) / mean:.3f} LSB, -0 {widths.get(-0.5, 0.0) / mean:.3f} LSB")
        for zero in transfer.ZERO_CODES:
            zero_widths[zero].append(widths.get(zero, 0.0) / mean)
        if abs(value) > abs(worst_dnl[1]):
            worst_dnl = (phase, value, word)

    (folder / "transfer.csv").write_text("\n".join(table) + "\n")
    missing = transfer.missing_codes(width_sets)
    if missing:
        print("# missing words: " + ", ".join(f"{word:+.1f}" for word in missing))
    return {
        "dnl_lsb": abs(worst_dnl[1]),
        "missing_codes": len(missing),
        "plus0_width_min_lsb": min(zero_widths[0.5]),
        "plus0_width_max_lsb": max(zero_widths[0.5]),
        "minus0_width_min_lsb": min(zero_widths[-0.5]),
        "minus0_width_max_lsb": max(zero_widths[-0.5]),
        "conversions": len(results),
    }


def main():
    environment = Environment.from_signoff()
    nominal, parameters = model.characterize(environment)
    print(f"# block parameters at GTRIM {nominal}, the code nearest 0.5 V/us")
    for line in parameters.text().splitlines()[:6]:
        print(f"# {line}")
    figures = transfer_figures(environment.folder / "transfer", parameters, nominal, 0)
    figures.update(gtrim=nominal, cpu_s=process_cpu_s())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
