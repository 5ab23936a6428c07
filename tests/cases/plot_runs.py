#!/usr/bin/env python3
"""Tiny run folders for the tests of doc/plot_rf.py, in either layout that it reads.

usage: plot_runs.py FOLDER nested|single [CORNER=CODE ...]

nested: FOLDER/BENCH/CORNER, as a whole `signoff run` leaves them.
single: FOLDER/BENCH_CORNER/spec/BENCH/CORNER, as `signoff sim ... --out FOLDER/BENCH_CORNER` does.
Code N peaks at peak_hz(corner, N); every noise spectrum holds twice the source's noise (NF 3.01 dB).
"""

import math
import os
import sys

BOLTZMANN = 1.380649e-23
T0_K = 290.0
CORNER_SHIFT_HZ = {"tt": 0.0, "ss_hot": -40e6, "ff_cold": 40e6, "ss_cold": -20e6}
NOISE_FACTOR = 2.0


def peak_hz(corner, code):
    return 2.60e9 - 20e6 * code + CORNER_SHIFT_HZ.get(corner, 0.0)


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}".ljust(17) for value in row) + "\n")


def folder_of(root, layout, bench, corner):
    if layout == "nested":
        folder = os.path.join(root, bench, corner)
    elif layout == "single":
        folder = os.path.join(root, f"{bench}_{corner}", "spec", bench, corner)
    else:
        raise ValueError(layout)
    os.makedirs(folder, exist_ok=True)
    return folder


def write_runs(root, codes, layout="nested"):
    """One calibration, lna_ac and lna_noise run for each corner of codes {corner: final code}."""
    for corner, final in codes.items():
        with open(os.path.join(folder_of(root, layout, "calibration", corner), "command.log"), "w") as handle:
            handle.write(f"strobe  0 at   100.00 ns: code before  0, cmp 1\n"
                         f"final_code = {final}\nfinal_peak_ghz = 2.44\n")
        ac = folder_of(root, layout, "lna_ac", corner)
        noise = folder_of(root, layout, "lna_noise", corner)
        density = math.sqrt(NOISE_FACTOR * 4 * BOLTZMANN * T0_K * 50)
        for code in range(16):
            rows = []
            for step in range(25):
                freq = 1.9e9 + 50e6 * step
                detune = 8 * (freq / peak_hz(corner, code) - peak_hz(corner, code) / freq)
                rows.append((freq, 18 - 10 * math.log10(1 + detune ** 2), -10 - 0.01 * code))
            write_table(os.path.join(ac, f"lna_ac_code{code}.txt"), ["frequency", "gain_db", "s11_db"], rows)
            write_table(os.path.join(noise, f"lna_noise_spectrum_code{code}.txt"), ["frequency", "input_noise"],
                        [(2.2e9 + 100e6 * step, density) for step in range(6)])


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    pairs = dict(pair.split("=") for pair in sys.argv[3:]) or {"tt": "6"}
    write_runs(sys.argv[1], {corner: int(code) for corner, code in pairs.items()}, sys.argv[2])
