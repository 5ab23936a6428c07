import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import rfmeasure as rf  # noqa: E402

# Plots the search of one calibration run: held peaks against VSS, strobe, code and done.
# usage: plot_calibration.py RUN_FOLDER OUTPUT.png [TITLE]


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_calibration.py RUN_FOLDER OUTPUT.png [TITLE]", file=sys.stderr)
        return 2
    try:
        table = rf.read_table(os.path.join(argv[1], "calibration_tran.txt"))
    except rf.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = table["time"] * 1e9
    vdd = float(np.max(table["v(vdd)"]))
    code = sum((table[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    vss = table["v(vss)"]

    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True, height_ratios=[3, 1, 1.3])
    axes[0].plot(time, 1e3 * (table["v(xdut.hold_a)"] - vss), label="hold A (latch inp)", linewidth=0.8)
    axes[0].plot(time, 1e3 * (table["v(xdut.hold_b)"] - vss), label="hold B (latch inn)", linewidth=0.8)
    axes[0].set_ylabel("held level (mV)")
    axes[0].set_ylim(600, 950)
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(time, table["v(xdut.strobe)"], label="strobe", linewidth=0.8)
    axes[1].plot(time, table["v(cmp)"] + 1.5, label="cmp", linewidth=0.8)
    axes[1].plot(time, table["v(done)"] + 3.0, label="done", linewidth=0.8)
    axes[1].set_yticks([])
    axes[1].legend(loc="upper left", fontsize=8, ncol=3)
    axes[2].step(time, code, where="post", linewidth=1.0)
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time from the start of the search run (ns)")
    axes[2].set_ylim(-0.5, 15.5)
    if len(argv) == 4:
        axes[0].set_title(argv[3], fontsize=9)
    for axis in axes:
        axis.set_xlim(90, 480)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
