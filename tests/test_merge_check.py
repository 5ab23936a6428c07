import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import merge_check  # noqa: E402
from test_rfmeasure import resonance_db, write_table  # noqa: E402


def runs(folder, kind, corner, shift_hz, gain_db, density):
    freq = np.linspace(1.9e9, 3.1e9, 241)
    for bench in ("lna_ac", "lna_noise"):
        where = merge_check.run_folder(folder, bench, kind, corner)
        os.makedirs(where)
        for code in range(16):
            gain = resonance_db(freq, 2.2e9 + code * 30e6 + shift_hz, gain_db)
            if bench == "lna_ac":
                write_table(os.path.join(where, f"lna_ac_code{code}.txt"),
                            {"frequency": freq, "gain_db": gain, "s11_db": np.full_like(freq, -12.0)})
            else:
                write_table(os.path.join(where, f"lna_noise_code{code}.txt"), {"frequency": freq, "gain_db": gain})
                write_table(os.path.join(where, f"lna_noise_density_code{code}.txt"),
                            {"frequency": np.array([2.43e9, 2.45e9]), "input_noise": np.full(2, density)})


@pytest.mark.parametrize("merged_shift, failures", [(-10e6, 0), (-12.5e6, 1)])
def test_wiring_effect_compared_code_by_code(tmp_path, merged_shift, failures):
    # the wiring moves Magic's peaks 10 MHz down and takes 0.3 dB; the merged pair must agree
    density = 1.0e-9
    runs(tmp_path, "c", "tt", 0.0, 18.0, density)
    runs(tmp_path, "rc", "tt", -10e6, 17.7, density * 1.03)
    runs(tmp_path, "c_merged", "tt", 0.0, 18.5, density)
    runs(tmp_path, "rc_merged", "tt", merged_shift, 18.2, density * 1.03)
    lines, failed = merge_check.compare_effects(str(tmp_path), "tt")
    assert failed == failures, lines
    assert "within 0.05 dB" in lines[0] and "within 0.05 dB" in lines[1]


def test_missing_run_fails(tmp_path):
    runs(tmp_path, "c", "tt", 0.0, 18.0, 1e-9)
    with pytest.raises(merge_check.CheckError, match="rc at tt"):
        merge_check.compare_effects(str(tmp_path), "tt")
