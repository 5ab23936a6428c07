import math
import os

import numpy as np
import pytest

import rfmeasure as rf

CASES = os.path.join(os.path.dirname(__file__), "cases")


def resonance_db(freq, peak_hz, gain_db=18.0, q=8.0):
    detune = q * (freq / peak_hz - peak_hz / freq)
    return gain_db - 10 * np.log10(1 + detune ** 2)


def ac_table(peak_hz, gain_db=18.0, s11_db=-12.0):
    freq = np.linspace(1.9e9, 3.1e9, 241)
    return {"frequency": freq, "gain_db": resonance_db(freq, peak_hz, gain_db),
            "s11_db": np.full_like(freq, s11_db)}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# TABLES

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, {"frequency": np.array([1.0, 2.0]), "gain_db": np.array([3.0, -4.0])})
    table = rf.read_table(str(path))
    assert list(table["gain_db"]) == [3.0, -4.0]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "no_such_table.txt"])
def test_read_table_refuses_bad_input(name):
    with pytest.raises(rf.MeasureError):
        rf.read_table(os.path.join(CASES, name))


def test_read_table_refuses_nan(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency gain_db\n1.0 nan\n2.0 1.0\n")
    with pytest.raises(rf.MeasureError):
        rf.read_table(str(path))


def test_code_tables_needs_every_code(tmp_path):
    for code in range(15):
        (tmp_path / f"lna_ac_code{code}.txt").write_text("x\n")
    with pytest.raises(rf.MeasureError, match="15"):
        rf.code_tables(str(tmp_path), "lna_ac")


# SMALL SIGNAL

def test_peak_frequency_between_points():
    freq = np.linspace(2.0e9, 3.0e9, 201)
    peak = rf.peak_frequency(freq, resonance_db(freq, 2.4371e9))
    assert abs(peak - 2.4371e9) < 0.3e6


def test_peak_at_sweep_edge_fails():
    freq = np.linspace(2.0e9, 3.0e9, 201)
    with pytest.raises(rf.MeasureError):
        rf.peak_frequency(freq, resonance_db(freq, 3.2e9))


def test_lna_ac_takes_worst_tuned_code_in_both_orders():
    far = ac_table(2.62e9, gain_db=30.0, s11_db=-3.0)
    low = ac_table(2.45e9, gain_db=17.0, s11_db=-9.0)
    high = ac_table(2.43e9, gain_db=19.0, s11_db=-14.0)
    for order in ([far, low, high], [far, high, low]):
        figures, _ = rf.lna_ac_figures(order)
        assert figures["tuned_codes"] == 2
        assert figures["s11_db"] == pytest.approx(-9.0)
        assert [figures[f"s11_{mhz}_db"] for mhz in (2400, 2440, 2480)] == pytest.approx([-9.0] * 3)
        # gain read at 2.44 GHz, 10 MHz off the lower code's peak
        assert 16.5 < figures["gain_db"] < 17.0


def test_lna_ac_range_margin_is_nearer_side():
    figures, _ = rf.lna_ac_figures([ac_table(2.64e9), ac_table(2.44e9), ac_table(2.30e9)])
    assert figures["range_margin_mhz"] == pytest.approx(140.0, abs=1.0)


def test_lna_ac_without_tuned_code_fails():
    with pytest.raises(rf.MeasureError, match="60 MHz"):
        rf.lna_ac_figures([ac_table(2.60e9), ac_table(2.36e9)])


def test_noise_figure_of_doubled_source_noise_is_3db():
    density = math.sqrt(2 * 4 * rf.BOLTZMANN * rf.T0_K * 50)
    assert rf.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_below_source_fails():
    with pytest.raises(rf.MeasureError):
        rf.noise_figure_db(math.sqrt(0.5 * 4 * rf.BOLTZMANN * rf.T0_K * 50))


def test_noise_figure_takes_worst_tuned_code():
    base = 4 * rf.BOLTZMANN * rf.T0_K * 50
    freq = np.linspace(2.43e9, 2.45e9, 3)
    gains = [ac_table(2.44e9), ac_table(2.45e9), ac_table(2.70e9)]
    factors = [1.4, 1.6, 5.0]
    for order in ([0, 1, 2], [1, 0, 2]):
        noise = [{"frequency": freq, "input_noise": np.full(3, math.sqrt(base * factors[i]))} for i in order]
        figures, _ = rf.lna_noise_figures([gains[i] for i in order], noise)
        assert figures["nf_db"] == pytest.approx(10 * math.log10(1.6), abs=1e-6)


def test_mu_of_unilateral_two_port_is_inverse_s22():
    assert rf.rollett_mu(np.array(0.3), np.array(0.0), np.array(4.0), np.array(0.5)) == pytest.approx(2.0)


def test_mu_with_feedback_known_value():
    mu = rf.rollett_mu(np.array(0.5 + 0j), np.array(0.1 + 0j), np.array(2.0 + 0j), np.array(0.5 + 0j))
    assert mu == pytest.approx(0.75 / 0.675)


def sparameter_table(s22, freq=None):
    freq = np.linspace(0.5e9, 10e9, 20) if freq is None else freq
    table = {"frequency": freq}
    for name, value in (("s11", 0.3), ("s12", 0.0), ("s21", 4.0), ("s22", s22)):
        table[f"re_{name}"] = np.full_like(freq, value)
        table[f"im_{name}"] = np.zeros_like(freq)
    return table


def test_stability_takes_least_mu_in_both_orders():
    for order in ([0.5, 0.8], [0.8, 0.5]):
        figures = rf.stability_figures([sparameter_table(value) for value in order])
        assert figures["mu_min"] == pytest.approx(1.25)


def test_stability_sweep_must_cover_band():
    with pytest.raises(rf.MeasureError):
        rf.stability_figures([sparameter_table(0.5, np.linspace(1e9, 10e9, 20))])


# TRANSIENT

def test_tone_amplitude_ignores_other_tone():
    time = np.arange(0, 20e-9, 2e-12)
    wave = 0.3 * np.sin(2 * np.pi * 2.44e9 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 4.88e9 * time)
    assert rf.tone_amplitude(time, wave, 2.44e9, 2e-9, 18e-9) == pytest.approx(0.3, rel=0.01)


def test_rising_edges_only_rising():
    time = np.linspace(0, 100e-9, 10001)
    square = np.where((time % 20e-9) < 10e-9, 0.0, 1.2)
    edges = rf.rising_edges(time, square, 0.6)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(10e-9, abs=0.02e-9)
    assert rf.first_rise(time, square, 0.6) == pytest.approx(10e-9, abs=0.02e-9)


def test_first_rise_never_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(rf.MeasureError):
        rf.first_rise(time, np.zeros(11), 0.5)


def test_command_line_fails_on_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rf.main(["rfmeasure.py", "lna_ac"]) == 1
    assert rf.main(["rfmeasure.py", "nokit"]) == 2


def test_window_mean_of_whole_periods_removes_tone():
    time = np.arange(0, 30e-9, 1e-12)
    wave = 0.6 + 0.2 * np.sin(2 * np.pi * 2.44e9 * time)
    assert rf.window_mean(time, wave, 5e-9, 5e-9 + 24 / 2.44e9) == pytest.approx(0.6, abs=1e-5)
    with pytest.raises(rf.MeasureError):
        rf.window_mean(time, wave, 25e-9, 35e-9)


def test_s11_points_at_the_band_edges_and_centre():
    freq = np.linspace(1.9e9, 3.1e9, 241)
    table = ac_table(2.44e9)
    table["s11_db"] = -10.0 - 100.0 * (freq - 2.40e9) / 1e9
    figures, _ = rf.lna_ac_figures([table])
    assert figures["s11_2400_db"] == pytest.approx(-10.0)
    assert figures["s11_2440_db"] == pytest.approx(-14.0)
    assert figures["s11_2480_db"] == pytest.approx(-18.0)
    assert figures["s11_db"] == pytest.approx(-10.0)
