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
    runs = sorted(Path(folder).rglob("closed.txt"))
    runs = [run for run in runs if corner in str(run)] or runs
    if not runs:
        sys.exit(f"plot_lock: no closed.txt under {folder}")
    run = runs[-1]
    data = read_table(run)
    offsets = np.loadtxt(run.parent / "offsets.csv", delimiter=",", skiprows=1, ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(data["time"] * 1e6, data["v(vctl)"], linewidth=0.8)
    top.set_ylabel("vctl (V)")
    top.grid(alpha=0.3)
    bottom.plot(offsets[:, 0] * 1e6, offsets[:, 1] * 1e12, ".-", markersize=3, linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock transient, transistor loop, {corner} (bench loop)", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot_lock: {run} -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUNFOLDER PNG")
    main(sys.argv[1], sys.argv[2])
