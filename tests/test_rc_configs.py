import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import rc_configs  # noqa: E402

NOISE = """lna_noise: title
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1
  ac lin 241 1.9e9 3.1e9
  noise v(rfout) vsource lin 3 2.43e9 2.45e9
  destroy all
* for the datasheet's plots alone (benches/plot_rf.py): the same density
  noise v(rfout) vsource lin 101 2.2e9 2.7e9
  setplot noise1
  wrdata lna_noise_spectrum_code{$code}.txt input_noise
  destroy all
end
.endc
"""


def test_noise_deck_drops_the_spectrum_alone():
    deck = rc_configs.fast_deck(NOISE, "lna_noise")
    assert "lin 101" not in deck and "spectrum" not in deck
    assert "  noise v(rfout) vsource lin 3 2.43e9 2.45e9\n  destroy all\nend\n" in deck
    assert rc_configs.fast_deck(NOISE, "lna_ac") == NOISE


def test_missing_or_repeated_text_fails():
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.replace_once("abc", "x", "y", "case")
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.replace_once("x x", "x", "y", "case")
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.fast_deck(NOISE.replace("  noise v(rfout) vsource lin 101 2.2e9 2.7e9\n", ""), "lna_noise")
