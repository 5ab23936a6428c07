"""Checks the merged R+C netlist of the core against Magic's own extraction.

Each RF path's resistance with the current shared equally among the fingers must agree within
2% on the two netlists, and at every corner the wiring's effect (R+C against capacitance only)
must be the same on the merged netlists as on Magic's, within 0.05 dB of gain and of noise
figure and 2 MHz of every code's gain peak.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import path_resistance  # noqa: E402
import rfmeasure  # noqa: E402

PATH_TOLERANCE = 0.02
GAIN_DB = 0.05
NF_DB = 0.05
PEAK_MHZ = 2.0
KINDS = ("rc", "c", "rc_merged", "c_merged")


class CheckError(Exception):
    pass


def path_figures(netlist):
    with open(netlist) as handle:
        parsed = path_resistance.parse(handle.read())
    network = path_resistance.Network(parsed.resistors)
    figures = {}
    for name, (_, segments, *_) in path_resistance.PATHS.items():
        results = path_resistance.path_resistance(parsed, network, segments)
        figures[name] = sum(result.shared for result in results)
    return figures


def compare_paths(magic, merged):
    lines, failed = [], 0
    truth, ours = path_figures(magic), path_figures(merged)
    for name in truth:
        error = ours[name] / truth[name] - 1
        verdict = "within" if abs(error) <= PATH_TOLERANCE else "outside"
        failed += verdict == "outside"
        lines.append(f"path {name}: {truth[name]:.4g} ohm on Magic's netlist, {ours[name]:.4g} merged, "
                     f"{100 * error:+.2f}%, {verdict} 2%")
    return lines, failed


def run_folder(folder, bench, kind, corner):
    return os.path.join(folder, f"{bench}.{kind}.{corner}", "spec", bench, corner)


def small_signal(folder, kind, corner):
    ac = run_folder(folder, "lna_ac", kind, corner)
    noise = run_folder(folder, "lna_noise", kind, corner)
    try:
        figures, codes = rfmeasure.lna_ac_figures(
            [rfmeasure.read_table(path) for path in rfmeasure.code_tables(ac, "lna_ac")])
        gains = [rfmeasure.read_table(path) for path in rfmeasure.code_tables(noise, "lna_noise")]
        densities = [rfmeasure.read_table(path) for path in rfmeasure.code_tables(noise, "lna_noise_density")]
        nf, _ = rfmeasure.lna_noise_figures(gains, densities)
    except rfmeasure.MeasureError as error:
        raise CheckError(f"{kind} at {corner}: {error}") from None
    return {"gain_db": figures["gain_db"], "nf_db": nf["nf_db"],
            "peaks_mhz": [entry["peak_hz"] / 1e6 for entry in codes]}


def compare_effects(folder, corner):
    runs = {kind: small_signal(folder, kind, corner) for kind in KINDS}
    magic = {key: runs["rc"][key] - runs["c"][key] for key in ("gain_db", "nf_db")}
    merged = {key: runs["rc_merged"][key] - runs["c_merged"][key] for key in ("gain_db", "nf_db")}
    peaks = [(a - b) - (c - d) for a, b, c, d in zip(
        runs["rc"]["peaks_mhz"], runs["c"]["peaks_mhz"], runs["rc_merged"]["peaks_mhz"], runs["c_merged"]["peaks_mhz"])]
    worst = max(range(16), key=lambda code: abs(peaks[code]))
    checks = [("gain", magic["gain_db"], merged["gain_db"], GAIN_DB, "dB"),
              ("noise figure", magic["nf_db"], merged["nf_db"], NF_DB, "dB")]
    lines, failed = [], 0
    for label, theirs, ours, bound, unit in checks:
        verdict = "within" if abs(ours - theirs) <= bound else "outside"
        failed += verdict == "outside"
        lines.append(f"{corner}: wiring's effect on {label} {theirs:+.3f} {unit} on Magic's netlists, "
                     f"{ours:+.3f} merged, {verdict} {bound:g} {unit}")
    verdict = "within" if abs(peaks[worst]) <= PEAK_MHZ else "outside"
    failed += verdict == "outside"
    shifts = [runs["rc"]["peaks_mhz"][code] - runs["c"]["peaks_mhz"][code] for code in range(16)]
    lines.append(f"{corner}: wiring's effect on the bank peaks {min(shifts):+.1f} to {max(shifts):+.1f} MHz on "
                 f"Magic's netlists, merged apart by at most {peaks[worst]:+.2f} MHz (code {worst}), "
                 f"{verdict} {PEAK_MHZ:g} MHz")
    for kind in KINDS:
        lines.append(f"{corner}: {kind}: gain {runs[kind]['gain_db']:.2f} dB, NF {runs[kind]['nf_db']:.2f} dB")
    return lines, failed


def main(argv):
    parser = argparse.ArgumentParser(prog="merge_check.py", description=__doc__.splitlines()[0])
    parser.add_argument("magic", help="Magic's R+C extraction of the core, every finger separate")
    parser.add_argument("merged", help="the merged R+C netlist")
    parser.add_argument("folder", help="folder of the runs BENCH.KIND.CORNER")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv[1:])
    failed = 0
    try:
        lines, failed = compare_paths(arguments.magic, arguments.merged)
        print("\n".join(lines))
        for corner in arguments.corners:
            lines, count = compare_effects(arguments.folder, corner)
            print("\n".join(lines))
            failed += count
    except (OSError, CheckError, path_resistance.NetlistError, path_resistance.PathError) as error:
        print(f"merge_check: {error}", file=sys.stderr)
        return 2
    print(f"merge check: {failed} outside their bounds")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
