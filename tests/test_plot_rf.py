import importlib.util
import math
import os

import pytest

import plot_rf
import rfmeasure as rf

GENERATOR = os.path.join(os.path.dirname(__file__), "cases", "plot_runs.py")
spec = importlib.util.spec_from_file_location("plot_runs", GENERATOR)
plot_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_runs)

CODES = {"tt": 6, "ss_hot": 4}


@pytest.mark.parametrize("layout", ["nested", "single"])
def test_read_runs_in_both_layouts(tmp_path, layout):
    plot_runs.write_runs(str(tmp_path), CODES, layout)
    runs = plot_rf.read_runs(str(tmp_path), list(CODES))
    assert [runs[corner]["code"] for corner in CODES] == [6, 4]
    for corner, run in runs.items():
        assert len(run["peaks"]) == 16
        # 50 MHz points: the parabola lands within a few MHz of the resonance
        for code, (peak, _) in enumerate(run["peaks"]):
            assert peak == pytest.approx(plot_runs.peak_hz(corner, code), abs=5e6)
        assert run["nf_db"] == pytest.approx([10 * math.log10(2)] * 6, abs=1e-6)
        assert run["s11_db"][0] == pytest.approx(-10 - 0.01 * run["code"])
    assert len(runs["tt"]["all_codes"]) == 16
    assert runs["ss_hot"]["all_codes"] is None


def test_final_code_takes_last_line(tmp_path):
    (tmp_path / "command.log").write_text("final_code = 3\nretry\nfinal_code = 11\nfinal_codes = 2\n")
    assert plot_rf.final_code(str(tmp_path)) == 11


@pytest.mark.parametrize("text", [None, "gain_db = 17\n", "final_code = 16\n", "final_code = 2.5\n",
                                  "final_code = nan\n"])
def test_final_code_refuses(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(rf.MeasureError):
        plot_rf.final_code(str(tmp_path))


@pytest.mark.parametrize("missing", [
    "calibration/ss_hot/command.log",
    "lna_noise/tt/lna_noise_spectrum_code6.txt",
    "lna_ac/ss_hot/lna_ac_code4.txt",
    "lna_ac/tt/lna_ac_code15.txt",
])
def test_missing_file_raises(tmp_path, missing):
    plot_runs.write_runs(str(tmp_path), CODES)
    os.remove(tmp_path / missing)
    with pytest.raises(rf.MeasureError):
        plot_rf.read_runs(str(tmp_path), list(CODES))


def test_missing_corner_raises(tmp_path):
    plot_runs.write_runs(str(tmp_path), {"tt": 6})
    with pytest.raises(rf.MeasureError, match="lna_ac at ss_hot|calibration at ss_hot"):
        plot_rf.read_runs(str(tmp_path), ["tt", "ss_hot"])


def test_narrow_sweep_raises(tmp_path):
    # the spectrum table of a deck from before the wide noise sweep
    plot_runs.write_runs(str(tmp_path), {"tt": 6})
    plot_runs.write_table(str(tmp_path / "lna_noise/tt/lna_noise_spectrum_code6.txt"), ["frequency", "input_noise"],
                          [(2.43e9, 1e-9), (2.44e9, 1e-9), (2.45e9, 1e-9)])
    with pytest.raises(rf.MeasureError, match="does not cover"):
        plot_rf.read_runs(str(tmp_path), ["tt"])


def test_command_line_writes_both_plots_or_none(tmp_path):
    runs = tmp_path / "runs"
    plot_runs.write_runs(str(runs), CODES, "single")
    out = tmp_path / "png"
    assert plot_rf.main(["plot_rf.py", str(runs), str(out), "--corners", "tt,ss_hot"]) == 0
    for name in ("frequency_response.png", "gain_vs_code.png"):
        assert (out / name).read_bytes()[:4] == b"\x89PNG"
    empty = tmp_path / "empty"
    assert plot_rf.main(["plot_rf.py", str(tmp_path / "nothing"), str(empty), "--corners", "tt"]) == 1
    assert not empty.exists()
