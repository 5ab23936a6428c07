import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_model  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402


def write_params(folder, codes):
    lines = [f"centre_hz {code} {2.6e9 - 0.02e9 * code:.6e}" for code in codes]
    lines.append("k3 0 -0.1")
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")


def test_centres_of_every_code(tmp_path):
    write_params(tmp_path, range(16))
    table = plot_model.centres(str(tmp_path))
    assert table[0] == pytest.approx(2.6e9)
    assert table[15] == pytest.approx(2.3e9)


def test_missing_code_fails(tmp_path):
    write_params(tmp_path, range(15))
    with pytest.raises(MeasureError):
        plot_model.centres(str(tmp_path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_model.centres(str(tmp_path))


def test_missing_model_image_fails(tmp_path):
    write_params(tmp_path, range(16))
    with pytest.raises(MeasureError):
        plot_model.errors(str(tmp_path), 0.0)
