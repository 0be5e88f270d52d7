# ==============================================================================
# plot_bands.py        tuning curves from an oscillator bench run
# ==============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, label):
    if not Path(source).is_file():
        sys.exit(f"plot_bands: missing {source}")
    with open(source) as handle:
        rows = [(int(row["code"]), float(row["vctl"]), float(row["f_ghz"])) for row in csv.DictReader(handle)]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for code in sorted({row[0] for row in rows}):
        points = sorted((vctl, f) for band, vctl, f in rows if band == code)
        axes.plot(*zip(*points), "o-" if len(points) > 2 else ".-", markersize=3, linewidth=0.8, label=str(code))
    axes.axhspan(3.9, 4.1, color="grey", alpha=0.15)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(title="band", fontsize=6, ncol=4)
    axes.grid(alpha=0.3)
    axes.set_title(f"Tuning curves, oscillator bench, {label}", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_bands: {source} -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_bands.py OSC_BANDS_CSV PNG LABEL")
    main(*sys.argv[1:])
