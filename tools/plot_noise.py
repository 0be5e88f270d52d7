# ==============================================================================
# plot_noise.py        phase noise by source from a noise bench run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"free_running": "oscillator, free running", "oscillator": "oscillator in the loop",
          "common": "tank common mode",
          "core": "one core against the ring", "pump": "pump and its bias", "filter": "loop filter",
          "divider": "divider, detector and buffer",
          "reference": "reference (assumed)", "spine": "spine buffer and line", "total": "total"}


def read_curves(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",")
    data = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "offset_hz":
        sys.exit(f"plot_noise: {path} is not a phase noise table")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(folder, target, corner="ss_125C_1v71"):
    runs = [run for run in sorted(Path(folder).rglob("phase_noise.csv")) if corner in str(run)]
    if not runs:
        sys.exit(f"plot_noise: no phase_noise.csv for {corner} under {folder}")
    curves = read_curves(runs[-1])

    figure, axes = plt.subplots(figsize=(7.6, 4.0))
    for name, label in LABELS.items():
        if name not in curves:
            sys.exit(f"plot_noise: no {name} column in {runs[-1]}")
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        if name == "free_running":
            style["linestyle"] = "--"
        axes.semilogx(curves["offset_hz"], curves[name], label=label, **style)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-200, float(np.min(curves["total"])) - 40), float(np.max(curves["free_running"])) + 5)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(f"Phase noise by source, noise bench, {corner}\n"
                   "estimate from simulated sensitivities and device noise; core extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_noise: {runs[-1]} -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUNFOLDER PNG")
    main(sys.argv[1], sys.argv[2])
