import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from rfmeasure import MeasureError  # noqa: E402

OFFSETS_MV = [offset / 2 for offset in range(-24, 25)]
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CENTRE_HZ = 2.44e9
RESULT = re.compile(r"^start (\d+) final (\d+) clocks (\d+)$")


def centres(folder):
    """centre_hz of every code from a model run's parameter file."""
    path = os.path.join(folder, "model_params.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "centre_hz":
                found[int(fields[1])] = float(fields[2])
    if sorted(found) != list(range(16)):
        raise MeasureError(f"{path} does not hold centre_hz for all 16 codes")
    return found


def errors(folder, offset_mv):
    """Final peak error in MHz from each start code, by rerunning the model at one latch offset."""
    image = os.path.abspath(os.path.join(folder, "enktune_lna_tb.vvp"))
    if not os.path.isfile(image):
        raise MeasureError(f"missing {image}")
    run = subprocess.run(["vvp", "-n", image, "+verbose", f"+offset_mv={offset_mv}"], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"model run at {offset_mv} mV failed in {folder}")
    table = centres(folder)
    result = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            result[int(match.group(1))] = abs(table[int(match.group(2))] - CENTRE_HZ) / 1e6
    if sorted(result) != list(range(16)):
        raise MeasureError(f"model run at {offset_mv} mV did not report all 16 start codes")
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: plot_model.py MODEL_RUNS OUTPUT.png", file=sys.stderr)
        return 2
    root, output = argv[1], argv[2]
    try:
        curves = {}
        for corner in CORNERS:
            folder = os.path.join(root, corner)
            runs = [errors(folder, offset) for offset in OFFSETS_MV]
            curves[corner] = ([max(run.values()) for run in runs], [run[0] for run in runs])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner, (worst, start0) in curves.items():
        line, = axis.plot(OFFSETS_MV, worst, label=f"{corner}, worst of 16 start codes")
        axis.plot(OFFSETS_MV, start0, linestyle=":", color=line.get_color())
    axis.axhline(60, color="grey", linewidth=0.8)
    axis.axvspan(-8, 8, color="0.93")
    axis.set_xlabel("latch offset (mV)")
    axis.set_ylabel("final peak from 2.44 GHz (MHz)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="dotted: start code 0", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
