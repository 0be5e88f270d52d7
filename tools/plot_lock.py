# ==============================================================================
# plot_lock.py         lock transient plot from a loop bench run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spicelib import read_table  # noqa: E402


def main(folder, target, corner="tt_27C_1v80"):
    runs = [run for run in sorted(Path(folder).rglob("settling.txt")) if corner in str(run)]
    if not runs:
        sys.exit(f"plot_lock: no settling run for {corner} under {folder}")
    run = runs[-1].parent
    data = read_table(run / "settling.txt")
    settling = np.loadtxt(run / "settling_offsets.csv", delimiter=",", skiprows=1, ndmin=2)
    check = np.loadtxt(run / "check_offsets.csv", delimiter=",", skiprows=1, ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    top.plot(data["time"] * 1e6, data["v(vctl)"], linewidth=0.6)
    top.set_ylabel("vctl (V)")
    top.set_xlabel("time (us), settling run")
    top.grid(alpha=0.3)
    bottom.plot(settling[:, 0], settling[:, 1] * 1e12, ".-", markersize=3, linewidth=0.8,
                label="settling run (behavioural oscillator and dividers)")
    bottom.plot(check[:, 0], check[:, 1] * 1e12, "s-", markersize=3, linewidth=0.8,
                label="transistors alone, from lock with a 1 ns step")
    if (run / "model_offsets.csv").is_file():
        model = np.loadtxt(run / "model_offsets.csv", delimiter=",", skiprows=1, ndmin=2)
        bottom.plot(model[:, 0], model[:, 1] * 1e12, "-", linewidth=0.8, label="model, fitted in the same run")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("reference cycle after the pump is enabled")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock transient, loop bench settling run, {corner}", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot_lock: {run} -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUNFOLDER PNG")
    main(sys.argv[1], sys.argv[2])
