"""Figures of the RF benches, read from the tables that the decks write with wrdata."""

import glob
import math
import os
import re
import sys

import numpy as np

CENTRE_HZ = 2.44e9
WINDOW_HZ = 60e6
BAND_HZ = (2.40e9, 2.48e9)
S11_POINTS_HZ = (2.40e9, 2.44e9, 2.48e9)
BOLTZMANN = 1.380649e-23
T0_K = 290.0


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"table {path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"table {path} holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def code_tables(folder, stem):
    """Tables stem_code<N>.txt for N = 0..15, every one required."""
    found = {}
    for path in glob.glob(os.path.join(folder, f"{stem}_code*.txt")):
        match = re.search(r"_code(\d+)\.txt$", path)
        if match:
            found[int(match.group(1))] = path
    missing = [code for code in range(16) if code not in found]
    if missing:
        raise MeasureError(f"no {stem} table for codes {missing} in {folder}")
    return [found[code] for code in range(16)]


# SMALL-SIGNAL FIGURES

def peak_frequency(freq, gain_db):
    """Frequency of the gain maximum, refined by a parabola through three points."""
    index = int(np.argmax(gain_db))
    if index == 0 or index == len(freq) - 1:
        raise MeasureError(f"gain peak at the sweep edge ({freq[index]:.4g} Hz)")
    y0, y1, y2 = gain_db[index - 1:index + 2]
    denominator = y0 - 2 * y1 + y2
    shift = 0.0 if denominator == 0 else 0.5 * (y0 - y2) / denominator
    step = freq[index + 1] - freq[index]
    return freq[index] + shift * step


def value_at(freq, values, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.interp(at, freq, values))


def band_worst(freq, values, band=BAND_HZ):
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside):
        raise MeasureError("no sweep point inside the band")
    edges = [value_at(freq, values, edge) for edge in band]
    return float(max(np.max(values[inside]), *edges))


def lna_ac_figures(tables):
    """Figures of lna_ac from one table per code (columns frequency, gain_db, s11_db)."""
    codes = []
    for code, table in enumerate(tables):
        freq = column(table, "frequency")
        gain = column(table, "gain_db")
        s11 = column(table, "s11_db")
        codes.append({
            "code": code,
            "peak_hz": peak_frequency(freq, gain),
            "gain_db": value_at(freq, gain, CENTRE_HZ),
            "s11_db": band_worst(freq, s11),
            "s11_points_db": [value_at(freq, s11, at) for at in S11_POINTS_HZ],
        })
    inside = tuned(codes)
    highest = max(entry["peak_hz"] for entry in codes)
    lowest = min(entry["peak_hz"] for entry in codes)
    edges = {f"s11_{at / 1e6:.0f}_db": max(entry["s11_points_db"][k] for entry in inside)
             for k, at in enumerate(S11_POINTS_HZ)}
    return {
        "gain_db": min(entry["gain_db"] for entry in inside),
        "s11_db": max(entry["s11_db"] for entry in inside),
        **edges,
        "range_margin_mhz": min(highest - CENTRE_HZ, CENTRE_HZ - lowest) / 1e6,
        "tuned_codes": len(inside),
    }, codes


def tuned(codes):
    """Entries whose gain peak lies within 60 MHz of 2.44 GHz; an error where none does."""
    inside = [entry for entry in codes if abs(entry["peak_hz"] - CENTRE_HZ) <= WINDOW_HZ]
    if not inside:
        raise MeasureError("no code has its gain peak within 60 MHz of 2.44 GHz")
    return inside


def lna_noise_figures(gain_tables, noise_tables):
    """Worst NF at 2.44 GHz over the codes whose gain peak is within the window."""
    codes = []
    for code, (gain_table, noise_table) in enumerate(zip(gain_tables, noise_tables)):
        freq = column(gain_table, "frequency")
        density = value_at(column(noise_table, "frequency"), column(noise_table, "input_noise"), CENTRE_HZ)
        codes.append({
            "code": code,
            "peak_hz": peak_frequency(freq, column(gain_table, "gain_db")),
            "nf_db": noise_figure_db(density),
        })
    return {"nf_db": max(entry["nf_db"] for entry in tuned(codes))}, codes


def rollett_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of a two-port from complex S-parameters (arrays)."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def complex_column(table, name):
    return column(table, f"re_{name}") + 1j * column(table, f"im_{name}")


def stability_figures(tables, band=(0.5e9, 10e9)):
    """Least mu over the band and over every table (one per code)."""
    worst = math.inf
    for table in tables:
        freq = column(table, "frequency")
        inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
        if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
            raise MeasureError("the sweep does not cover 0.5 to 10 GHz")
        mu = rollett_mu(*(complex_column(table, name) for name in ("s11", "s12", "s21", "s22")))
        worst = min(worst, float(np.min(mu[inside])))
    return {"mu_min": worst}


def noise_figure_db(input_noise_v_per_rthz, source_ohm=50.0):
    """NF from the input-referred noise density and the source's own 4kT0R."""
    if not input_noise_v_per_rthz > 0:
        raise MeasureError("input-referred noise is not positive")
    factor = input_noise_v_per_rthz ** 2 / (4 * BOLTZMANN * T0_K * source_ohm)
    if factor < 1:
        raise MeasureError(f"noise factor {factor:.4g} is below 1")
    return 10 * math.log10(factor)


# TRANSIENT FIGURES

def tone_amplitude(time, values, freq, start, stop):
    """Amplitude at freq over [start, stop], trimmed to whole periods, from a DFT on a uniform grid."""
    periods = math.floor((stop - start) * freq)
    if periods < 4:
        raise MeasureError("fewer than four periods in the window")
    stop = start + periods / freq
    if time[0] > start or time[-1] < stop:
        raise MeasureError("window outside the waveform")
    grid = np.linspace(start, stop, periods * 64, endpoint=False)
    samples = np.interp(grid, time, values)
    phasor = np.mean(samples * np.exp(-2j * np.pi * freq * grid))
    return 2 * abs(phasor)


def window_mean(time, values, start, stop):
    """Mean over [start, stop] on a uniform grid (whole tone periods average the tone out)."""
    if time[0] > start or time[-1] < stop or stop <= start:
        raise MeasureError("window outside the waveform")
    grid = np.linspace(start, stop, 4096, endpoint=False)
    return float(np.mean(np.interp(grid, time, values)))


def first_rise(time, values, threshold):
    above = np.nonzero(values > threshold)[0]
    if len(above) == 0:
        raise MeasureError("signal never rises past its threshold")
    index = above[0]
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def rising_edges(time, values, threshold, start=-math.inf, stop=math.inf):
    """Times at which values rise past threshold within [start, stop]."""
    high = values > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0] + 1
    times = time[index - 1] + (threshold - values[index - 1]) * (time[index] - time[index - 1]) / (values[index] - values[index - 1])
    return [float(t) for t in times if start <= t <= stop]


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("lna_ac", "lna_noise", "lna_stability"):
        print("usage: rfmeasure.py lna_ac|lna_noise|lna_stability", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tables = [read_table(path) for path in code_tables(folder, argv[1])]
        if argv[1] == "lna_ac":
            figures, codes = lna_ac_figures(tables)
            for entry in codes:
                print(f"code {entry['code']:2d}: peak {entry['peak_hz'] / 1e9:.4f} GHz, "
                      f"gain at 2.44 GHz {entry['gain_db']:.2f} dB, S11 in band {entry['s11_db']:.2f} dB")
        elif argv[1] == "lna_noise":
            noise_tables = [read_table(path) for path in code_tables(folder, "lna_noise_density")]
            figures, codes = lna_noise_figures(tables, noise_tables)
            for entry in codes:
                print(f"code {entry['code']:2d}: peak {entry['peak_hz'] / 1e9:.4f} GHz, "
                      f"NF at 2.44 GHz {entry['nf_db']:.2f} dB")
        else:
            figures = stability_figures(tables)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
