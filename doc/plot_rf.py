# usage: plot_rf.py ROOT OUTPUT_FOLDER [--corners tt,ss_hot,...]
# ROOT holds BENCH/CORNER (a whole run) or BENCH_CORNER (single-bench runs).
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import rfmeasure as rf  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CODES = range(16)
PLOT_HZ = (2.2e9, 2.7e9)


# READING

def run_folder(root, bench, corner):
    """The run folder of BENCH at CORNER under ROOT, in either layout; an error where none exists."""
    tried = [os.path.join(root, bench, corner),
             os.path.join(root, f"{bench}_{corner}", "spec", bench, corner),
             os.path.join(root, f"{bench}_{corner}")]
    found = [folder for folder in tried if os.path.isdir(folder)]
    if not found:
        raise rf.MeasureError(f"no run of {bench} at {corner}: none of {', '.join(tried)}")
    return found[0]


def final_code(folder):
    """The calibrated code: the last 'final_code = N' in the calibration bench's command.log."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise rf.MeasureError(f"missing calibration log {path}")
    with open(path) as handle:
        found = re.findall(r"^final_code = (\S+)\s*$", handle.read(), re.M)
    if not found:
        raise rf.MeasureError(f"{path} prints no final_code")
    try:
        value = float(found[-1])
    except ValueError:
        raise rf.MeasureError(f"{path}: final_code {found[-1]!r} is no number") from None
    if not value.is_integer() or int(value) not in CODES:
        raise rf.MeasureError(f"{path}: final_code {found[-1]} is no code from 0 to 15")
    return int(value)


def in_span(freq, path, span=PLOT_HZ):
    if freq[0] > span[0] * (1 + 1e-9) or freq[-1] < span[1] * (1 - 1e-9):
        raise rf.MeasureError(f"{path} does not cover {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")


def ac_curves(folder, code):
    """Frequency, gain (dB) and S11 (dB) of one code from lna_ac's table."""
    path = os.path.join(folder, f"lna_ac_code{code}.txt")
    table = rf.read_table(path)
    freq = rf.column(table, "frequency", path)
    in_span(freq, path)
    return freq, rf.column(table, "gain_db", path), rf.column(table, "s11_db", path)


def nf_curve(folder, code):
    """Frequency and noise figure (dB) of one code from lna_noise's spectrum table."""
    path = os.path.join(folder, f"lna_noise_spectrum_code{code}.txt")
    table = rf.read_table(path)
    freq = rf.column(table, "frequency", path)
    in_span(freq, path)
    nf = np.array([rf.noise_figure_db(value) for value in rf.column(table, "input_noise", path)])
    return freq, nf


def code_peaks(folder):
    """Peak frequency (Hz) and peak gain (dB) of every code from lna_ac's tables."""
    peaks = []
    for path in rf.code_tables(folder, "lna_ac"):
        table = rf.read_table(path)
        freq = rf.column(table, "frequency", path)
        gain = rf.column(table, "gain_db", path)
        peaks.append((rf.peak_frequency(freq, gain), float(np.max(gain))))
    return peaks


def read_runs(root, corners):
    """Everything the two plots need, read before anything is drawn."""
    runs = {}
    for corner in corners:
        code = final_code(run_folder(root, "calibration", corner))
        ac = run_folder(root, "lna_ac", corner)
        freq, gain, s11 = ac_curves(ac, code)
        nf_freq, nf = nf_curve(run_folder(root, "lna_noise", corner), code)
        runs[corner] = {
            "code": code,
            "freq": freq, "gain_db": gain, "s11_db": s11,
            "nf_freq": nf_freq, "nf_db": nf,
            "peaks": code_peaks(ac),
            "all_codes": [ac_curves(ac, other) for other in CODES] if corner == "tt" else None,
        }
    return runs


# PLOTTING

STYLES = {"tt": ("-", "o"), "ss_hot": ("--", "s"), "ff_cold": ("-.", "^"), "ss_cold": (":", "v")}


def style(corner):
    return STYLES.get(corner, ("-", "."))


def shown(freq, values):
    """The points within the plotted span (so that the y axis scales to them), in GHz."""
    inside = (freq >= PLOT_HZ[0] * (1 - 1e-9)) & (freq <= PLOT_HZ[1] * (1 + 1e-9))
    return freq[inside] / 1e9, values[inside]


def shade_band(axis):
    axis.axvspan(rf.BAND_HZ[0] / 1e9, rf.BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def plot_frequency_response(runs, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    for corner, run in runs.items():
        label = f"{corner} (code {run['code']})"
        line = dict(label=label, linewidth=1.3, linestyle=style(corner)[0])
        axes[0].plot(*shown(run["freq"], run["gain_db"]), **line)
        axes[1].plot(*shown(run["nf_freq"], run["nf_db"]), **line)
        axes[2].plot(*shown(run["freq"], run["s11_db"]), **line)
    for axis, name in zip(axes, ("gain (dB)", "noise figure (dB)", "S11 (dB)")):
        shade_band(axis)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="lower center", ncol=2)
    axes[1].legend(fontsize=8, loc="upper right", ncol=2)
    axes[0].set_title("at the calibrated code of each corner; grey: 2.40 to 2.48 GHz", fontsize=9)
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_gain_vs_code(runs, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 7), height_ratios=[3, 2])
    typical = runs["tt"]
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.95, len(CODES)))
    for code, (freq, gain, _) in enumerate(typical["all_codes"]):
        width = 2.2 if code == typical["code"] else 0.9
        axes[0].plot(*shown(freq, gain), color=colours[code], linewidth=width,
                     label=f"code {code}" if code in (0, 15, typical["code"]) else None)
    shade_band(axes[0])
    axes[0].set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
    axes[0].set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("gain at tt (dB)")
    axes[0].set_title(f"every code at tt (thick: calibrated code {typical['code']})", fontsize=9)
    axes[0].legend(fontsize=8, loc="lower center")
    axes[0].grid(alpha=0.3)

    for corner, run in runs.items():
        peaks = np.array([peak for peak, _ in run["peaks"]]) / 1e9
        line, = axes[1].plot(list(CODES), peaks, marker=style(corner)[1], markersize=4, fillstyle="none",
                             linestyle=style(corner)[0], linewidth=1.0, label=corner)
        axes[1].plot(run["code"], peaks[run["code"]], marker="o", markersize=11, fillstyle="none",
                     color=line.get_color(), linestyle="none")
    axes[1].axhspan((rf.CENTRE_HZ - rf.WINDOW_HZ) / 1e9, (rf.CENTRE_HZ + rf.WINDOW_HZ) / 1e9, color="0.9", zorder=0)
    axes[1].axhline(rf.CENTRE_HZ / 1e9, color="0.5", linewidth=0.8)
    axes[1].set_xticks(list(CODES))
    axes[1].set_xlabel("code (circled: calibrated)")
    axes[1].set_ylabel("gain peak (GHz)")
    axes[1].set_title("gain peak of every code; grey: 2.44 GHz +/- 60 MHz, the search's budget", fontsize=9)
    axes[1].legend(fontsize=8, ncol=2)
    axes[1].grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="The datasheet's small-signal plots from signoff run folders")
    parser.add_argument("root", help="folder holding BENCH/CORNER or BENCH_CORNER run folders")
    parser.add_argument("output", help="folder for frequency_response.png and gain_vs_code.png")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, tt among them")
    args = parser.parse_args(argv[1:])
    corners = [name for name in args.corners.split(",") if name]
    if "tt" not in corners:
        parser.error("the corners must include tt")
    try:
        runs = read_runs(args.root, corners)
    except rf.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    os.makedirs(args.output, exist_ok=True)
    plot_frequency_response(runs, os.path.join(args.output, "frequency_response.png"))
    plot_gain_vs_code(runs, os.path.join(args.output, "gain_vs_code.png"))
    for corner, run in runs.items():
        print(f"{corner}: code {run['code']}, gain at 2.44 GHz {rf.value_at(run['freq'], run['gain_db'], rf.CENTRE_HZ):.2f} dB, "
              f"NF {rf.value_at(run['nf_freq'], run['nf_db'], rf.CENTRE_HZ):.2f} dB, "
              f"S11 {rf.value_at(run['freq'], run['s11_db'], rf.CENTRE_HZ):.2f} dB, "
              f"peak {run['peaks'][run['code']][0] / 1e9:.4f} GHz")
    print(f"wrote {args.output}/frequency_response.png and {args.output}/gain_vs_code.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
