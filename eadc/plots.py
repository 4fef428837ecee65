"""Datasheet plots from the words that the convert bench logs: python3 -m eadc.plots OUT.png CORNER=LOG ..."""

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


def main():
    if len(sys.argv) < 3 or not all("=" in argument for argument in sys.argv[2:]):
        raise SystemExit("usage: python3 -m eadc.plots OUT.png CORNER=LOG ...")
    out, runs = sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, log in runs:
        points = transfer(open(log).read())
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=4, label=corner)
    ideal = [x / 2 for x in range(-170, 171)]
    axes.step(ideal, [max(-15.5, min(15.5, (abs(x) // 5 + 0.5) * (1 if x >= 0 else -1))) for x in ideal], "k-", linewidth=0.6,
              where="post", label="ideal")
    axes.set_xlabel("VINP - VINM (mV)")
    axes.set_ylabel("word (+k is k + 0.5)")
    axes.set_title("Trimmed transfer at code centres, extracted ramp core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
