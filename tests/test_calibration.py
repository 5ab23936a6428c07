import os

import numpy as np
import pytest

import calibration
import rfmeasure as rf

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_final_state_takes_last_point_of_nodes_only():
    state = calibration.final_state(os.path.join(CASES, "reset_phase_ascii_raw.txt"))
    # vdd is left free, the inductor current is no node voltage
    assert state == {"xdut.vbias": 0.618, "xdut.xcore.cascode": 0.451}


def test_final_state_refuses_truncated_raw():
    with pytest.raises(rf.MeasureError):
        calibration.final_state(os.path.join(CASES, "reset_phase_ascii_raw_truncated.txt"))


def test_final_state_refuses_other_files():
    with pytest.raises(rf.MeasureError):
        calibration.final_state(os.path.join(CASES, "table_garbled.txt"))


def test_code_at_reads_bits_in_order():
    time = np.array([0.0, 1.0])
    table = {"time": time}
    for bit, level in enumerate((1.2, 0.0, 0.0, 1.2)):
        table[f"v(code{bit})"] = np.full(2, level)
    assert calibration.code_at(table, 0.5, 1.2) == 9


DECK = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{write}
.endc
.end
"""


def test_run_ngspice_needs_its_output(tmp_path):
    from spicerun import run_ngspice
    run_ngspice(str(tmp_path), "good.sp", DECK.format(write="wrdata out.txt v(b)"), ["out.txt"])
    assert abs(float(open(tmp_path / "out.txt").read().split()[1]) - 0.5) < 1e-9
    with pytest.raises(rf.MeasureError, match="no "):
        run_ngspice(str(tmp_path), "silent.sp", DECK.format(write=""), ["out.txt"])


def no_tone_table(done_at, code_level):
    """Clock of 10 ns from 0, reset release at 100 ns, done rising at done_at (None: never)."""
    time = np.arange(0, 800e-9, 0.25e-9)
    table = {"time": time,
             "v(clk)": np.where((time % 10e-9) < 5e-9, 1.2, 0.0),
             "v(rst_n)": np.where(time >= 100e-9, 1.2, 0.0),
             "v(done)": np.zeros_like(time) if done_at is None else np.where(time >= done_at, 1.2, 0.0)}
    for bit, level in enumerate(code_level):
        table[f"v(code{bit})"] = np.full_like(time, level)
    return table


def test_no_tone_figures_after_done():
    figures, _, _ = calibration.no_tone_figures(no_tone_table(412e-9, (0.0, 1.2, 0.0, 0.0)), 1.2)
    assert figures == {"done": 1, "clocks": 32, "final_code": 2, "code_unknown_bits": 0}


def test_no_tone_figures_without_done_and_with_unknown_bit():
    figures, _, _ = calibration.no_tone_figures(no_tone_table(None, (0.6, 1.2, 0.0, 0.0)), 1.2)
    assert figures["done"] == 0
    assert figures["code_unknown_bits"] == 1
    assert figures["clocks"] == 70


def test_calibration_options():
    assert not calibration.arguments([]).no_tone
    assert calibration.arguments(["--no-tone"]).no_tone
