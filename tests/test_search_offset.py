import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import search_offset  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402
from spicerun import bench_deck  # noqa: E402


def test_figures_read_once_each():
    text = "held_spread_mv = 2.5\nnoise\n  held_step_mv   =  1.57  \nother = 3\n"
    assert search_offset.figures(text, ["held_spread_mv", "held_step_mv"]) == {
        "held_spread_mv": 2.5, "held_step_mv": 1.57}


@pytest.mark.parametrize("text", [
    "held_spread_mv = 2.5\n",
    "held_spread_mv = 2.5\nheld_step_mv = 1.5\nheld_step_mv = 1.6\n",
    "held_spread_mv = 2.5\nheld_step_mv = nan-ish\n",
    "",
])
def test_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        search_offset.figures(text, ["held_spread_mv", "held_step_mv"])


def test_detector_deck_takes_this_runs_models(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    deck = bench_deck(str(ROOT), "detector_visits.sp")
    lines = deck.splitlines()
    assert lines[0].startswith("detector_visits:")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param vdd=1.08"]
    assert "xdut tank vdd 0 ibias hold_a hold_b" in deck


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(OSError):
        bench_deck(str(tmp_path), "detector_visits.sp")
