import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "path_resistance.py"
sys.path.insert(0, str(ROOT / "layout"))
import path_resistance  # noqa: E402

LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+) ohm, (over|within) its budget of ([0-9.]+) ohm "
                  r"\(joined [-+0-9.eE]+ ohm, worst ([-+0-9.eE]+) ohm, through (.+)\)$")


def case(name):
    return (CASES / name).read_text()


def reordered(text):
    lines = text.splitlines()
    head = [line for line in lines if line.startswith(("*", ".subckt"))]
    body = [line for line in lines if not line.startswith(("*", ".subckt", ".ends"))]
    return "\n".join(head + body[::-1] + [".ends lna_core"]) + "\n"


def solve(text, path):
    netlist = path_resistance.parse(text)
    network = path_resistance.Network(netlist.resistors)
    return path_resistance.path_resistance(netlist, network, path_resistance.PATHS[path][1])


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN NETWORKS

def test_ladder_in_series_and_parallel():
    # 1 + 2 + 4 + 3 || 6 ohm, with the resistors to node 0 left out
    [result] = solve(case("path_ladder.spice"), "m1_gate")
    assert result.shorted == pytest.approx(9.0, rel=1e-9)
    assert result.worst == pytest.approx(9.0, rel=1e-9)
    assert result.where.label == "X0 gate"


@pytest.mark.parametrize("order", [lambda text: text, reordered], ids=["as written", "reversed"])
def test_worst_finger_in_either_order(order):
    # 1 + 2 || 6 with both gates shorted, 1 + 6 to the far gate alone
    [result] = solve(order(case("path_fingers.spice")), "m1_gate")
    assert result.shorted == pytest.approx(2.5, rel=1e-9)
    assert result.worst == pytest.approx(7.0, rel=1e-9)
    assert result.where.label == "X1 gate"
    assert result.where.node == "rfin__a_10_20t1"
    # equal halves: (1 + 1) / 2 + (1 + 3) / 2
    assert result.shared == pytest.approx(3.0, rel=1e-9)


def test_merged_device_takes_a_share_for_each_finger():
    # three of four shares through 2 ohm, one through 6: both gates at 2.5 ohm
    text = case("path_fingers.spice").replace("w=2u l=0.13u pre_layout=0\nX1", "w=6u l=0.13u ng=3 pre_layout=0\nX1")
    [result] = solve(text, "m1_gate")
    assert result.shared == pytest.approx(2.5, rel=1e-9)


def test_ng_that_is_no_whole_number_fails():
    text = case("path_fingers.spice").replace("w=2u l=0.13u pre_layout=0\nX1", "w=6u l=0.13u ng=2.5 pre_layout=0\nX1")
    with pytest.raises(path_resistance.NetlistError, match="whole number"):
        path_resistance.parse(text)


@pytest.mark.parametrize("order", [lambda text: text, reordered], ids=["as written", "reversed"])
def test_worst_of_two_branches_in_either_order(order):
    tank, drain, vss = solve(order(case("path_bank_two_units.spice")), "bit3")
    # tank: 1 + 1 || 3, the far top plate 1 + 3
    assert tank.shorted == pytest.approx(1.75, rel=1e-9)
    assert (tank.worst, tank.where.label) == (pytest.approx(4.0, rel=1e-9), "X1 top plate")
    # drain net: 2 || 5 with the bus between the plates shorted out, X3's drain alone 5
    assert drain.shorted == pytest.approx(10 / 7, rel=1e-9)
    assert (drain.worst, drain.where.label) == (pytest.approx(5.0, rel=1e-9), "X3 drain")
    # vss: 1 + 2 || 6, X3's source alone 1 + 6, the bulk ties carrying nothing
    assert vss.shorted == pytest.approx(2.5, rel=1e-9)
    assert (vss.worst, vss.where.label) == (pytest.approx(7.0, rel=1e-9), "X3 source")


def test_branch_sum_across_cap_and_switch():
    tank, drain, vss = solve(case("path_bank_unit.spice"), "bit3")
    assert [tank.shorted, drain.shorted, vss.shorted] == pytest.approx([0.75, 3.0, 12.0], rel=1e-9)
    assert [tank.where.label, drain.where.label, vss.where.label] == ["X0 top plate", "X0 bottom plate", "X1 source"]


def test_tank_return_through_decap():
    # vss: 0.1 + 0.2 || 0.2 || 0.4, vddt: 0.05 || 0.05, the MOS capacitor's bulk left out
    vss, vddt = solve(case("path_decap.spice"), "tank_return")
    assert vss.shorted == pytest.approx(0.18, rel=1e-9)
    assert (vss.worst, vss.where.label) == (pytest.approx(0.5, rel=1e-9), "X1 bottom plate")
    assert vddt.shorted == pytest.approx(0.025, rel=1e-9)


# FAILURES

def test_missing_node_fails():
    with pytest.raises(path_resistance.PathError, match="rfsrc.*on no wire resistor"):
        solve(case("path_ladder.spice"), "m1_source")


def test_pin_that_is_no_port_fails():
    text = case("path_ladder.spice").replace(".subckt lna_core rfin rfsrc vss", ".subckt lna_core rfsrc vss")
    with pytest.raises(path_resistance.PathError, match="rfin is not a port"):
        solve(text, "m1_gate")


def test_empty_group_fails():
    with pytest.raises(path_resistance.PathError, match="bank units of bit 2"):
        solve(case("path_bank_unit.spice"), "bit2")


def test_unconnected_groups_fail():
    text = case("path_ladder.spice").replace("Rw2 rfin__label0xn1 rfin__label0xn2 4\n", "")
    with pytest.raises(path_resistance.PathError, match="no wire path"):
        solve(text, "m1_gate")


def test_shared_node_fails():
    text = case("path_ladder.spice").replace("cascode rfin__a_10_20t0", "cascode rfin")
    with pytest.raises(path_resistance.PathError, match="share node rfin"):
        solve(text, "m1_gate")


@pytest.mark.parametrize("line", [
    "Rw9 rfin rfin__label0xn2",
    "Rw9 rfin rfin__label0xn2 1.5x",
    "Rw9 rfin rfin__label0xn2 -1",
    "Cw9 rfin vss",
    "X9 rfin__label0xn2 vss cap_mim l=6u w=6u",
    "X9 rfin__label0xn2 cap_cmim l=6u w=6u",
    "X9 rfin__label0xn2 vss cap_cmim l=6u 6u",
    "L9 rfin vss 1n",
    ".subckt other a b",
])
def test_garbled_line_fails(line):
    text = case("path_ladder.spice").replace(".ends", line + "\n.ends")
    with pytest.raises(path_resistance.NetlistError):
        path_resistance.parse(text)


def test_capacitance_only_netlist_fails():
    text = "\n".join(line for line in case("path_ladder.spice").splitlines() if not line.startswith("Rw"))
    with pytest.raises(path_resistance.NetlistError, match="no wire resistors"):
        path_resistance.parse(text)


# COMMAND LINE

def test_command_prints_path_over_budget_and_exits_zero():
    result = run(CASES / "path_bank_two_units.spice", "bit3")
    assert result.returncode == 0, result.stderr
    [line] = result.stdout.splitlines()
    name, value, verdict, budget, worst, where = LINE.match(line).groups()
    assert (name, verdict, float(budget)) == ("bit3", "over", 0.5)
    # equal halves: tank 1 + (1 + 3) / 4, drain net (2 + 5) / 4 with nothing on the 4 ohm link,
    # vss 1 + (2 + 6) / 4
    assert float(value) == pytest.approx(2.0 + 1.75 + 3.0, rel=1e-3)
    assert float(worst) == pytest.approx(16.0, rel=1e-3)
    assert where == "X1 top plate, X3 drain and X3 source"


def test_within_budget_is_printed_as_within():
    segment = path_resistance.Segment("cascode", None, None)
    where = path_resistance.Terminal("cascode__a_1_2t0", "X4 source", "X4")
    line = path_resistance.line("cascode", 3.0, [path_resistance.Result(segment, 2.0, 1.5, 2.5, where)])
    assert line == "cascode = 2 ohm, within its budget of 3 ohm (joined 1.5 ohm, worst 2.5 ohm, through X4 source)"


def test_listed_term_adds_to_the_path():
    segment = path_resistance.Segment("vss", None, None)
    where = path_resistance.Terminal("vss__a_1_2t0", "X4 diffusion", "X4")
    line = path_resistance.line("tank_return", 0.15, [path_resistance.Result(segment, 0.1, 0.05, 0.2, where)],
                                [("the channel", 0.03)])
    assert line.startswith("tank_return = 0.13 ohm, within its budget of 0.15 ohm (joined 0.05 ohm")
    assert line.endswith("through X4 diffusion, 0.03 ohm of it the channel)")


def test_paths_absent_from_netlist_fail_by_default():
    result = run(CASES / "path_bank_unit.spice")
    assert result.returncode == 1
    assert "tank_return not computed" in result.stderr and "cf not computed" in result.stderr
    names = [LINE.match(line).group(1) for line in result.stdout.splitlines()]
    assert names == ["bit3"]


def test_command_fails_on_garbled_or_missing_netlist(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(case("path_ladder.spice").replace(".ends", "Rw9 rfin\n.ends"))
    for netlist in (garbled, tmp_path / "absent.spice"):
        result = run(netlist, "m1_gate")
        assert result.returncode == 2 and result.stdout == ""


def test_command_fails_on_unknown_path():
    result = run(CASES / "path_ladder.spice", "bit4")
    assert result.returncode == 2 and "unknown path bit4" in result.stderr
