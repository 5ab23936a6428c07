import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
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
    merged, report = merge_fingers.merge(EXTRACTED)
    assert (report["fingers"], report["devices"], report["corrections"]) == (4, 2, 0)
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
    merged, _ = merge_fingers.merge(EXTRACTED)
    nets, params = device(merged, "X3")
    assert nets[1] == "h" and params["ng"] == "1"
    assert "X4 a b cap_cmim l=6u w=6u" in merged
    assert "C0 a vss 1.5f" in merged
    assert not any(line.startswith(("X1 ", "X2 ")) for line in merged.splitlines())


@pytest.mark.parametrize("text", [
    ".subckt core a vss\nC0 a vss 1f\n.ends\n",
    (CASES / "merge_strap.spice").read_text().replace("Rw1 rfsrc__s1 rfsrc__s2 1", "Rw1 rfsrc__s1 rfsrc__s2"),
    (CASES / "merge_strap.spice").read_text().replace("Rw4 out__d1 out__d2 0.5", "Q4 out__d1 out__d2 0.5"),
    (CASES / "merge_strap.spice").read_text().replace("Rw0 rfsrc rfsrc__s1 1\n", ""),
    ".subckt core a vss\nX0 a g a vss sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
    ".subckt core a vss\nX0 a g a vss sg13_lv_nmos w=2x l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_passive_block_keeps_its_devices_and_reduces_its_wires():
    merged, report = merge_fingers.merge((CASES / "merge_mim_only.spice").read_text())
    assert (report["fingers"], report["devices"], report["corrections"]) == (0, 0, 0)
    assert "X0 a__t1 vss__b1 cap_cmim l=70u w=70u" in merged
    assert "X1 a__t2 vss__b2 cap_cmim l=70u w=70u" in merged
    assert "a__m" not in merged
    # the star about a__m becomes its exact triangle: R(i, j) = (sum of g) / (g_i g_j)
    total = 1 / 0.01 + 1 / 0.02 + 1 / 0.03
    wires = {frozenset(words[1:3]): float(words[3]) for words in lines(merged, "Rwire")}
    assert wires[frozenset(("a", "a__t1"))] == pytest.approx(total * 0.01 * 0.02, rel=1e-5)
    assert wires[frozenset(("a", "a__t2"))] == pytest.approx(total * 0.01 * 0.03, rel=1e-5)
    assert wires[frozenset(("a__t1", "a__t2"))] == pytest.approx(total * 0.02 * 0.03, rel=1e-5)
    assert wires[frozenset(("vss", "vss__b1"))] == pytest.approx(0.04, rel=1e-5)
    assert (report["wires"], report["reduced"]) == (5, 5)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()


# RESISTANCE EXTRACTION

def lines(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_strap_fed_from_one_end_gets_its_correction():
    merged, report = merge_fingers.merge((CASES / "merge_strap.spice").read_text(), reduce=False)
    assert (report["fingers"], report["devices"]) == (4, 2)
    nets, params = device(merged, "X0")
    assert nets == ["out__X0_drain", "g", "rfsrc__X0_source", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3" and params["w"] == "6u"
    # equal thirds along 1 + 1 + 1 ohm: (1 + 5/3 + 2) / 3 = 14/9 ohm, joined 1 ohm
    corrections = {words[1]: (words[2], float(words[3])) for words in lines(merged, "Rmerge")}
    assert corrections["rfsrc__X0_source"][0] == "rfsrc__s1"
    assert corrections["rfsrc__X0_source"][1] == pytest.approx(5 / 9, rel=1e-5)
    # two drains on d1 and one on d2, 0.5 ohm a step: 5/9 against 1/2 joined
    assert corrections["out__X0_drain"] == ("out__d1", pytest.approx(1 / 18, rel=1e-5))


def test_other_gate_net_stays_apart_and_wires_inside_joins_go():
    merged, report = merge_fingers.merge((CASES / "merge_strap.spice").read_text(), reduce=False)
    nets, params = device(merged, "X3")
    assert nets[:4] == ["out__d1", "h", "rfsrc__s1", "vss"] and params["ng"] == "1"
    assert report["dropped"] == 4
    kept = {words[0]: words[1:] for words in lines(merged, "R") + lines(merged, "C")}
    assert kept["Rw0"] == ["rfsrc", "rfsrc__s1", "1"]
    assert kept["Rw3"] == ["out", "out__d1", "0.5"]
    assert kept["Rfloat0"] == ["rfsrc__s1", "0", "1e15"]
    assert kept["Cw1"] == ["out__d1", "vss", "2f"]
    assert not {"Rw1", "Rw2", "Rw4", "Cw0"} & set(kept)


def test_joined_node_keeps_the_net_name():
    # a bench may probe the net by its own name, which one drain holds here
    text = (CASES / "merge_strap.spice").read_text().replace("out__d2", "cascode").replace("out__d1", "cascode__d1")
    text = text.replace("Rw4 cascode__d1 cascode 0.5", "Rw4 cascode__d1 cascode__d3 0.5\nRw5 cascode__d3 cascode 0.5")
    merged, _ = merge_fingers.merge(text.replace("Rw3 out cascode__d1 0.5", "Rw3 out cascode__d3 1"), reduce=False)
    nets, _ = device(merged, "X3")
    assert nets[0] == "cascode"
    kept = {words[0]: words[1:3] for words in lines(merged, "Rw")}
    assert kept["Rw4"] == ["cascode", "cascode__d3"] and kept["Rw5"] == ["cascode__d3", "cascode"]


def test_rows_split_as_the_schematic_draws_them():
    merged, report = merge_fingers.merge((CASES / "merge_rows.spice").read_text(),
                                         (CASES / "merge_rows_schematic.spice").read_text(), reduce=False)
    assert report["devices"] == 2 and not report["notes"]
    for name in ("X0", "X2"):
        nets, params = device(merged, name)
        assert params["ng"] == "2" and params["w"] == "20u"
    # gates joined across the rows: 1.25 ohm with equal shares against 1 ohm, 0.5 ohm each row
    corrections = {words[1]: float(words[3]) for words in lines(merged, "Rmerge")}
    assert corrections == {"top__X0_gate": pytest.approx(0.5), "top__X2_gate": pytest.approx(0.5)}


def test_rows_not_split_without_a_schematic():
    merged, report = merge_fingers.merge((CASES / "merge_rows.spice").read_text(), reduce=False)
    assert report["devices"] == 1
    _, params = device(merged, "X0")
    assert params["ng"] == "4"


def test_equal_share_paths_agree_before_and_after():
    import path_resistance
    fingers = path_resistance.Devices("fingers", path_resistance.Transistor("sg13_lv_nmos", "g", "out", "rfsrc"))
    segments = [path_resistance.Segment("rfsrc", fingers, path_resistance.PIN),
                path_resistance.Segment("out", fingers, path_resistance.PIN)]
    text = (CASES / "merge_strap.spice").read_text()
    figures = []
    for netlist in (text, merge_fingers.merge(text, reduce=False)[0], merge_fingers.merge(text)[0]):
        parsed = path_resistance.parse(netlist)
        results = path_resistance.path_resistance(parsed, path_resistance.Network(parsed.resistors), segments)
        figures.append([result.shared for result in results])
    # three shares on the per-finger netlist, one of three fingers after the merge, and the
    # same once the wire-only nodes are gone
    assert figures[1] == pytest.approx(figures[0], rel=1e-6)
    assert figures[2] == pytest.approx(figures[0], rel=1e-6)


# WIRE NODES

def test_wire_only_nodes_go_exactly():
    # a chain of 1 and 2 ohm, then a star of 1, 2 and 3 ohm whose centre holds nothing else
    text = """.subckt core a b c d vss
Rw0 a a__n1 1
Rw1 a__n1 a__n2 2
Rw2 a__n2 b 5
Rw3 b b__s 1
Rw4 c b__s 2
Rw5 d b__s 3
Cw0 a__n2 vss 1f
Rfloat0 a__n1 0 1e15
.ends
"""
    lines, sizes = merge_fingers.eliminate(text.splitlines(), ["a", "b", "c", "d", "vss"])
    wires = {tuple(words[1:3]): float(words[3]) for words in (line.split() for line in lines)
             if words and words[0].startswith("Rwire")}
    # a__n1 holds the floating tie and a__n2 a capacitor, so the chain stays; the star becomes a
    # delta of (1*2 + 2*3 + 3*1) / 3, / 1 and / 2 ohm
    assert wires[("a", "a__n1")] == pytest.approx(1.0)
    assert wires[("a__n1", "a__n2")] == pytest.approx(2.0)
    assert wires[("a__n2", "b")] == pytest.approx(5.0)
    assert wires[("b", "c")] == pytest.approx(11 / 3)
    assert wires[("b", "d")] == pytest.approx(11 / 2)
    assert wires[("c", "d")] == pytest.approx(11 / 1)
    assert sizes == {"wires": 6, "reduced": 6, "floating": 0}
    assert "Rfloat0 a__n1 0 1e15" in lines and "Cw0 a__n2 vss 1f" in lines


def test_wire_only_piece_that_reaches_nothing_is_counted():
    lines = [".subckt core a", "Rw0 a a__n1 1", "Rw1 x__n1 x__n2 1", ".ends"]
    lines, sizes = merge_fingers.eliminate(lines, ["a"])
    assert sizes["floating"] == 1 and not any("x__" in line for line in lines)


def test_terminals_alone_on_their_net_join_without_a_correction():
    merged, report = merge_fingers.merge((CASES / "merge_dangling.spice").read_text(), reduce=False)
    assert (report["fingers"], report["devices"]) == (2, 1)
    nets, params = device(merged, "X0")
    assert nets[0].split("__")[0] == "d" and params["ng"] == "2"
