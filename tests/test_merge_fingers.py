import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """.subckt core a b c vss
X0 a g c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.50p ps=3.00u w=2u l=0.13u pre_layout=0
X1 c g a vss sg13_lv_nmos ad=0.40p pd=2.40u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a h c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=6u w=6u
C0 a vss 1.5f
.ends
"""


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_their_junctions():
    merged, fingers, devices = merge_fingers.merge(EXTRACTED)
    assert (fingers, devices) == (4, 2)
    nets, params = device(merged, "X0")
    assert nets == ["a", "g", "c", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3" and params["w"] == "6u" and params["l"] == "0.13u"
    # X1 is flipped: its source area lands on net a, its drain area on net c
    assert float(params["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert float(params["as"]) == pytest.approx((0.50 + 0.40 + 0.38) * 1e-12)
    assert float(params["pd"]) == pytest.approx((2.38 + 2.38 + 2.38) * 1e-6)
    assert float(params["ps"]) == pytest.approx((3.00 + 2.40 + 2.38) * 1e-6)
    assert params["pre_layout"] == "0"


def test_other_gate_and_other_lines_stay():
    merged, _, _ = merge_fingers.merge(EXTRACTED)
    nets, params = device(merged, "X3")
    assert nets[1] == "h" and params["ng"] == "1"
    assert "X4 a b cap_cmim l=6u w=6u" in merged
    assert "C0 a vss 1.5f" in merged
    assert not any(line.startswith(("X1 ", "X2 ")) for line in merged.splitlines())


@pytest.mark.parametrize("text", [
    ".subckt core a vss\nC0 a vss 1f\n.ends\n",
    ".subckt core a vss\nX0 a g a vss sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
    ".subckt core a vss\nX0 a g a vss sg13_lv_nmos w=2x l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()
