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
* for the datasheet's plots alone (doc/plot_rf.py): the same density
  if $?no_spectrum
  else
    noise v(rfout) vsource lin 101 2.2e9 2.7e9
    setplot noise1
    wrdata lna_noise_spectrum_code{$code}.txt input_noise
    destroy all
  end
end
.endc
"""


def test_noise_deck_sets_the_spectrum_switch_alone():
    deck = rc_configs.fast_deck(NOISE, "lna_noise")
    assert deck == "lna_noise: title\n.control\nset no_spectrum\n.endc\n" + NOISE.split("\n", 1)[1]
    assert rc_configs.fast_deck(NOISE, "lna_ac") == NOISE


def test_missing_or_repeated_text_fails():
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.replace_once("abc", "x", "y", "case")
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.replace_once("x x", "x", "y", "case")
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.fast_deck(NOISE.replace("  if $?no_spectrum\n", ""), "lna_noise")
    with pytest.raises(rc_configs.ConfigError):
        rc_configs.fast_deck(NOISE + NOISE, "lna_noise")
