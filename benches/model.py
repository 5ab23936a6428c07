import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402
from search_offset import figures  # noqa: E402
from spicerun import bench_deck as deck, run_ngspice, spiceinit, with_params  # noqa: E402

FORCED_OFFSET_MV = 8.0  # 4 sigma of a 2 mV latch offset sigma
TONE_DBM = -25.0
SWEEP_DBM = (-20.0, -17.0, -14.0)
SWEEP_CODE = 7  # the middle of the bank
DETECTOR_AMPLITUDES = (0.0, 0.05, 0.15, 0.3)  # tank amplitudes of detector_phase, V
TRACK_WINDOW_NS = 5.0  # tracking time of the detector benches
MODEL_SEED = 7
# The hold caps float while det_en is low, and at some mismatch samples the operating point of
# the small-signal decks then fails; at ss_cold sample 6 the detector transfer deck also failed at
# the transient's first point (node ibias). 1 Tohm from every node to ground gives both a solution;
# with a 200 fF hold cap it is a time constant of 0.2 s.
SHUNT = ".option rshunt=1e12\n"
# lna_noise's density from 2.2 to 2.7 GHz feeds the datasheet's plots alone; the model reads each
# code's density at 2.44 GHz, so its copy of the deck skips that sweep
NO_SPECTRUM = ".control\nset no_spectrum\n.endc\n"
SETTLE_S = 12e-9
MEASURE_S = 6e-9


def source_amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def logged_figures(folder, name, names):
    with open(os.path.join(folder, name.replace(".sp", ".log"))) as handle:
        return figures(handle.read(), names)


# TANK AND CORE

def resonance(freq, gain_db):
    """Peak frequency, peak gain (V/V) and loaded Q from the -3 dB width of one code's AC run."""
    centre = rf.peak_frequency(freq, gain_db)
    peak_db = rf.value_at(freq, gain_db, centre)
    level = peak_db - 10 * math.log10(2)
    below = np.nonzero(gain_db < level)[0]
    lower = below[below < np.searchsorted(freq, centre)]
    upper = below[below > np.searchsorted(freq, centre)]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasureError(f"the -3 dB width of the peak at {centre:.4g} Hz is outside the sweep")
    low, high = lower[-1], upper[0]
    f_low = np.interp(level, gain_db[low:low + 2], freq[low:low + 2])
    f_high = np.interp(level, gain_db[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])
    return centre, 10 ** (peak_db / 20), centre / (f_high - f_low)


def bank(folder):
    gain_paths = rf.code_tables(folder, "lna_noise")
    noise_paths = rf.code_tables(folder, "lna_noise_density")
    codes = []
    for gain_path, noise_path in zip(gain_paths, noise_paths):
        table = rf.read_table(gain_path)
        centre, peak, q = resonance(rf.column(table, "frequency", gain_path), rf.column(table, "gain_db", gain_path))
        noise = rf.read_table(noise_path)
        density = rf.value_at(rf.column(noise, "frequency", noise_path), rf.column(noise, "input_noise", noise_path),
                              rf.CENTRE_HZ)
        codes.append({"centre_hz": centre, "peak_gain": peak, "q_loaded": q, "nf_db": rf.noise_figure_db(density)})
    return codes


def tone_gain(root, folder, code, dbm):
    """Fundamental of RFOUT over the source EMF, from a transient at one power."""
    name = f"tone_code{code}_{abs(dbm):.0f}dbm.sp"
    params = {"code": code, "source_peak": f"{source_amplitude(dbm):.6g}", "source_hz": f"{rf.CENTRE_HZ:.6g}",
              "step": MODEL_STEP, "stop": f"{SETTLE_S + MEASURE_S:.3g}"}
    run_ngspice(folder, name, with_params(deck(root, "lna_tone.sp", SHUNT), params), ["tone.txt"])
    table = rf.read_table(os.path.join(folder, "tone.txt"))
    time = rf.column(table, "time")
    out = rf.tone_amplitude(time, rf.column(table, "v(rfout)"), rf.CENTRE_HZ, SETTLE_S, SETTLE_S + MEASURE_S)
    os.rename(os.path.join(folder, "tone.txt"), os.path.join(folder, name.replace(".sp", ".txt")))
    return out / source_amplitude(dbm)


def compression(root, folder):
    """k3 of the core referred to its output amplitude: out = lin (1 + 0.75 k3 lin^2), lin = a1 A."""
    amplitudes = np.array([source_amplitude(dbm) for dbm in SWEEP_DBM])
    outputs = np.array([tone_gain(root, folder, SWEEP_CODE, dbm) for dbm in SWEEP_DBM]) * amplitudes
    basis = np.column_stack([amplitudes, 0.75 * amplitudes ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    if not a1 > 0:
        raise MeasureError(f"power sweep fit gives a linear gain of {a1:.4g}")
    return a3 / a1 ** 3, a1


# DETECTOR AND LATCH

# The detector benches step at most 5 ps. The model's runs step at most 10 ps, which at tt took
# detector_visits from 135 to 74 s and detector_transfer from 33 to 19 s; the held spread moved
# from 2.592 to 2.560 mV and the held level at 0.3 V from 881.5 to 881.1 mV.
MODEL_STEP = "10p"


def detector(root, folder):
    # detector_phase's transfer runs alone; its phase and settling runs are not needed here
    run_ngspice(folder, "detector_transfer.sp",
                with_params(deck(root, "detector_phase.sp", SHUNT), {"step": MODEL_STEP, "transfer_only": 1}), [])
    phase = logged_figures(folder, "detector_transfer.sp", ["held_zero", "held_050", "held_150", "held_300",
                                                            "tank_amplitude_v"])
    # the tank's own amplitude at the largest drive scales every drive level
    scale = phase["tank_amplitude_v"] / DETECTOR_AMPLITUDES[-1]
    amplitudes = np.array(DETECTOR_AMPLITUDES) * scale
    levels = np.array([phase[name] for name in ("held_zero", "held_050", "held_150", "held_300")])
    coefficients = np.linalg.solve(np.vander(amplitudes, 4, increasing=True), levels)

    run_ngspice(folder, "detector_visits.sp",
                with_params(deck(root, "detector_visits.sp", SHUNT), {"step": MODEL_STEP}), [])
    visits = logged_figures(folder, "detector_visits.sp", ["held_spread_mv"])
    return coefficients, visits["held_spread_mv"] * 1e-3


def latch_offset(root, folder):
    run_ngspice(folder, "comparator_offset.sp", deck(root, "comparator_offset.sp"), [])
    return logged_figures(folder, "comparator_offset.sp", ["offset_mv"])["offset_mv"] * 1e-3


# MODEL RUNS

def write_parameters(path, codes, k3, held, spread, offset):
    lines = []
    for name in ("centre_hz", "peak_gain", "q_loaded", "nf_db"):
        lines += [f"{name} {code} {entry[name]:.9g}" for code, entry in enumerate(codes)]
    lines += [f"held {index} {value:.9g}" for index, value in enumerate(held)]
    lines += [f"k3 0 {k3:.9g}", f"spread 0 {spread:.9g}", f"offset 0 {offset:.9g}",
              f"track_window 0 {TRACK_WINDOW_NS:.9g}", f"seed 0 {MODEL_SEED}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


MODEL_FIGURES = ["offset_mv", "peak_offset_mhz", "clocks", "start0_code", "start0_peak_offset_mhz",
                 "model_gain_db", "model_nf_db", "iip3_dbm", "no_tone_code", "tone_2380_code", "tone_2500_code",
                 "reset_midway_code", "short_tracks", "failures"]


def model_runs(root, folder):
    image = os.path.join(folder, "enktune_lna_tb.vvp")
    sources = [os.path.join(root, "rtl", "tune_fsm.sv"), os.path.join(root, "models", "enktune_lna.sv"),
               os.path.join(root, "models", "enktune_lna_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr}")
    results = {}
    for label, arguments in (("sample", []), ("plus", [f"+offset_mv={FORCED_OFFSET_MV}"]),
                             ("minus", [f"+offset_mv={-FORCED_OFFSET_MV}"])):
        run = subprocess.run(["vvp", "-n", image] + arguments, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"model_{label}.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        result = figures(run.stdout, MODEL_FIGURES)
        if run.returncode != 0 or result["failures"] != 0 or result["short_tracks"] != 0:
            raise MeasureError(f"the model run '{label}' failed, see model_{label}.log")
        results[label] = result
    return results


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder, root)
    try:
        # block runs at this corner and sample
        run_ngspice(folder, "lna_noise.sp", deck(root, "lna_noise.sp", SHUNT + NO_SPECTRUM), [])
        codes = bank(folder)
        k3, sweep_gain = compression(root, folder)
        held, spread = detector(root, folder)
        offset = latch_offset(root, folder)

        # the model from every start code, then the transistors at its calibrated code
        write_parameters(os.path.join(folder, "model_params.txt"), codes, k3, held, spread, offset)
        results = model_runs(root, folder)
        code = int(results["sample"]["start0_code"])
        transistor_db = 20 * math.log10(tone_gain(root, folder, code, TONE_DBM))
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sample = results["sample"]
    print(f"sweep_gain_db = {20 * math.log10(sweep_gain):.3f}")
    print(f"k3_per_v2 = {k3:.5g}")
    print(f"held_spread_mv = {spread * 1e3:.3f}")
    print(f"latch_offset_mv = {offset * 1e3:.3f}")
    print(f"calibrated_code = {code}")
    print(f"model_gain_db = {sample['model_gain_db']:.3f}")
    print(f"transistor_gain_db = {transistor_db:.3f}")
    print(f"gain_error_db = {abs(sample['model_gain_db'] - transistor_db):.3f}")
    print(f"nf_db = {sample['model_nf_db']:.3f}")
    print(f"iip3_dbm = {sample['iip3_dbm']:.2f}")
    print(f"peak_offset_mhz = {sample['peak_offset_mhz']:.2f}")
    print(f"clocks = {sample['clocks']:.0f}")
    print(f"forced_peak_offset_mhz = {max(results['plus']['peak_offset_mhz'], results['minus']['peak_offset_mhz']):.2f}")
    print(f"forced_clocks = {max(results['plus']['clocks'], results['minus']['clocks']):.0f}")
    for name in ("no_tone_code", "tone_2380_code", "tone_2500_code", "reset_midway_code"):
        print(f"{name} = {sample[name]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
