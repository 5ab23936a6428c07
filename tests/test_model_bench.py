import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402
from spicerun import with_params  # noqa: E402


def response_db(freq, centre, peak, q):
    x = q * (freq / centre - centre / freq)
    return 20 * np.log10(peak / np.sqrt(1 + x * x))


def test_resonance_of_a_second_order_peak():
    freq = np.linspace(1.9e9, 3.1e9, 241)
    centre, peak, q = model.resonance(freq, response_db(freq, 2.452e9, 8.5, 8.0))
    assert centre == pytest.approx(2.452e9, rel=1e-3)
    assert peak == pytest.approx(8.5, rel=1e-3)
    assert q == pytest.approx(8.0, rel=0.02)


def test_resonance_wider_than_the_sweep_fails():
    freq = np.linspace(2.3e9, 2.6e9, 61)
    with pytest.raises(MeasureError):
        model.resonance(freq, response_db(freq, 2.45e9, 8.0, 2.0))


def test_parameter_file_holds_what_the_model_reads(tmp_path):
    codes = [{"centre_hz": 2.5e9, "peak_gain": 8.0, "q_loaded": 8.0, "nf_db": 1.5} for _ in range(16)]
    path = tmp_path / "model_params.txt"
    model.write_parameters(str(path), codes, -0.15, [0.68, 0.0, 1.0, 0.5], 0.0025, 0.001)
    lines = path.read_text().splitlines()
    assert len(lines) == 4 * 16 + 4 + 5
    assert all(len(line.split()) == 3 for line in lines)


def test_parameters_go_before_the_end_and_override():
    text = with_params("title\n.param step=5p\ntran $&tran_step 30n\n.end\n", {"step": "10p", "code": 7})
    assert text == "title\n.param step=5p\ntran $&tran_step 30n\n.param step=10p\n.param code=7\n.end\n"


def test_parameters_need_a_deck_that_ends():
    with pytest.raises(MeasureError):
        with_params("title\n.control\ntran 5p 30n\n.endc\n", {"step": "10p"})
