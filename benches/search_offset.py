import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rfmeasure import MeasureError  # noqa: E402
from spicerun import bench_deck, run_ngspice, spiceinit  # noqa: E402

OFFSET_MV = 8.0  # 4 sigma of a 2 mV latch offset sigma
STEP_RATIO = 0.011  # the testbench's tank step per code
TONE_MHZ = 2440.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """Figures printed as 'name = number'; each must appear exactly once and be a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found


def search_runs(root, folder, swing_mv, spread_mv):
    image = os.path.join(folder, "tune_fsm_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(root, "rtl", "tune_fsm.sv"),
                               os.path.join(root, "tests", "rtl", "tune_fsm_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr}")
    results = []
    for offset in (OFFSET_MV, -OFFSET_MV):
        run = subprocess.run(["vvp", "-n", image, f"+offset_mv={offset}", f"+swing_mv={swing_mv:.2f}",
                              f"+spread_mv={spread_mv:.3f}", "+seed=7", "+peak_step=5"],
                             capture_output=True, text=True, timeout=600)
        with open(os.path.join(folder, f"search_{offset:+.0f}mv.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        result = figures(run.stdout, ["failures", "runs", "worst_code_error", "worst_clocks"])
        if run.returncode != 0 or result["failures"] != 0 or result["runs"] == 0:
            raise MeasureError(f"the search testbench failed at {offset:+.1f} mV, see search_{offset:+.0f}mv.log")
        results.append(result)
    return results


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder, root)
    try:
        run_ngspice(folder, "detector_visits.sp", bench_deck(root, "detector_visits.sp"), [])
        with open(os.path.join(folder, "detector_visits.log")) as handle:
            held = figures(handle.read(), ["held_spread_mv", "held_step_mv"])

        # The testbench's held peak is the swing times the relative tank amplitude, so its swing
        # is the held change for a 1% step times 100. A visit's error is uniform within half the
        # measured spread on either side.
        swing_mv = 100 * held["held_step_mv"]
        spread_mv = held["held_spread_mv"] / 2
        results = search_runs(root, folder, swing_mv, spread_mv)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    worst = max(result["worst_code_error"] for result in results)
    print(f"swing_mv = {swing_mv:.1f}")
    print(f"spread_mv = {spread_mv:.2f}")
    print(f"offset_mv = {OFFSET_MV:.1f}")
    print(f"worst_clocks = {max(result['worst_clocks'] for result in results):.0f}")
    print(f"worst_code_error = {worst:.2f}")
    print(f"worst_error_mhz = {worst * STEP_RATIO * TONE_MHZ:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
