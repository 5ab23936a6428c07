import pytest

import ordinary_decoupling
import rfmeasure as rf

CELLS = """.subckt lna_core rfin tank vddt vss
X0 vss vddt vss vss sg13_lv_nmos w=8177.6u l=1u ng=760
X1 vddt vss cap_cmim l=7.88u w=98.86u
X2 vss__label0 vddt__a_1 cap_cmim l=7.88u w=98.86u
X3 tank xbank_drain3 cap_cmim l=6u w=6u
X4 cascode vddt vss vss sg13_lv_nmos w=2u l=0.13u ng=1
X5 vss vddt tank vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw0 vddt vss 1e-15
.ends lna_core
"""


def test_tank_decap_devices_dropped_and_others_kept():
    kept = ordinary_decoupling.without_tank_decap(CELLS).splitlines()
    names = [line.split()[0] for line in kept if line.strip()]
    assert "X0" not in names and "X1" not in names and "X2" not in names
    # a MOS gated by vddt whose drain or source is another net is no decap
    assert "X3" in names and "X4" in names and "X5" in names
    assert "Cw0" in names


def test_netlist_without_tank_decap_fails():
    with pytest.raises(rf.MeasureError):
        ordinary_decoupling.without_tank_decap("X3 tank xbank_drain3 cap_cmim l=6u w=6u\n")



DECAP = """.subckt decap vdd vss
XCV1 vdd vss cap_cmim w=70e-6 l=70e-6 m=1
.ends
"""


def test_decap_defined_as_the_ordinary_mim():
    lines = ordinary_decoupling.with_ordinary_decap(CELLS).splitlines()
    assert lines[-3:] == [".subckt decap vdd vss", "xordinary vdd vss cap_cmim w=81.65e-6 l=81.65e-6 m=1", ".ends"]


def test_cells_that_hold_the_decap_block_fail():
    with pytest.raises(rf.MeasureError):
        ordinary_decoupling.with_ordinary_decap(CELLS + DECAP)
