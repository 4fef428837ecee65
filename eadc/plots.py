"""Datasheet plots from the words that the convert bench logs, over the model's transfer from the model
bench's transfer.csv: python3 -m eadc.plots OUT.png [model=CSV] CORNER=LOG ..."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WORD = re.compile(r"^# VINP (\S+) VINM (\S+): SIGN (\d\d) MAG (\d+) DV (\d)", re.M)
SIGNED = {"01": 1, "10": -1, "11": 0}


def transfer(log_text):
    """(VINP - VINM in mV, signed code) of every in-window conversion in a convert bench log."""
    points = []
    for vinp, vinm, sign, magnitude, _ in WORD.findall(log_text):
        difference = (float(vinp) - float(vinm)) * 1000
        if abs(difference) <= 100 and sign in SIGNED:
            points.append((difference, SIGNED[sign] * (int(magnitude) + 0.5) if sign != "11" else 0.0))
    if not points:
        raise ValueError("the log holds no in-window conversion")
    return sorted(points)


def model_transfer(csv_text):
    """{phase: [(input mV, word)]} of the model bench's sweep, where 'None' is no word of the transfer."""
    lines = csv_text.strip().splitlines()
    if not lines or lines[0] != "input_mv,phase,word":
        raise ValueError("no model transfer table")
    phases = {}
    for line in lines[1:]:
        difference, phase, word = line.split(",")
        if word != "None":
            phases.setdefault(int(phase), []).append((float(difference), float(word)))
    if not phases:
        raise ValueError("the model transfer table is empty")
    return phases


def main():
    if len(sys.argv) < 3 or not all("=" in argument for argument in sys.argv[2:]):
        raise SystemExit("usage: python3 -m eadc.plots OUT.png [model=CSV] CORNER=LOG ...")
    out, runs = sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    model_runs = [path for name, path in runs if name == "model"]
    runs = [(name, path) for name, path in runs if name != "model"]
    for path in model_runs:
        phases = model_transfer(open(path).read())
        for phase, points in sorted(phases.items())[:1]:
            axes.step([p[0] for p in points], [p[1] for p in points], "-", color="tab:gray", linewidth=0.8,
                      where="post", label=f"model, FC phase {phase}")
    for corner, log in runs:
        points = transfer(open(log).read())
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=4, label=corner)
    ideal = [x / 2 for x in range(-170, 171)]
    axes.step(ideal, [max(-15.5, min(15.5, (abs(x) // 5 + 0.5) * (1 if x >= 0 else -1))) for x in ideal], "k-", linewidth=0.6,
              where="post", label="ideal")
    axes.set_xlabel("VINP - VINM (mV)")
    axes.set_ylabel("word (+k is k + 0.5)")
    axes.set_title("Transfer: model and extracted ramp core" if model_runs else
                   "Trimmed transfer at code centres, extracted ramp core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
