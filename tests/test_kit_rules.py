import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "kit_rule_layouts.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, and it must name a Python with the klayout module")
    return path


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rule_layouts")
    result = subprocess.run([python_exe(), str(GENERATOR), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"layout generator failed:\n{result.stdout}{result.stderr}")
    return folder


def run(path, *extra):
    result = subprocess.run([python_exe(), str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = match.group(2)
    return result, figures


def judged(layouts, case):
    result, figures = run(layouts / f"{case}.gds")
    assert result.returncode in (0, 1), result.stdout + result.stderr
    return result, figures


# LU.B

@pytest.mark.parametrize("case, status, violations, worst", [
    ("lu_b_19", 0, 0, 19.0),
    ("lu_b_21", 1, 1, 21.0),
    ("lu_b_nwell", 0, 0, 3.0),
    ("lu_b_pplus_in_nwell", 1, 1, 29.0),
    ("lu_b_pwell_block", 0, 0, 3.0),
    ("lu_b_nsd_block", 0, 0, 3.0),
    ("lu_b_diagonal_pass", 0, 0, 13 * 2 ** 0.5),
    ("lu_b_diagonal_fail", 1, 1, 15 * 2 ** 0.5),
    ("lu_b_pair_near_right", 1, 2, 23.0),
    ("lu_b_pair_far_right", 1, 2, 23.0),
])
def test_lu_b(layouts, case, status, violations, worst):
    result, figures = judged(layouts, case)
    assert result.returncode == status
    assert int(figures["lu_b_violations"]) == violations
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(worst, abs=0.002)


def test_lu_b_reports_the_part_beyond_reach(layouts):
    result, _ = judged(layouts, "lu_b_21")
    assert "at (21.500, 0.500) um, 1.000 um2" in result.stdout


def test_lu_b_without_tie_fails(layouts):
    result, figures = judged(layouts, "lu_b_no_tie")
    assert result.returncode == 1
    assert int(figures["lu_b_violations"]) == 1
    assert figures["lu_b_worst_distance_um"] == "none"


# WIDE-METAL SPACING

WIDE_CASES = [
    ("metal1_wide_021", "M1.e", 1, -0.01),
    ("metal1_wide_023", None, 0, 0.01),
    ("metal1_both_wide_021", "M1.e", 1, -0.01),
    ("metal1_narrow_021", None, 0, None),
    ("metal1_run_09_021", None, 0, None),
    ("metal1_run_10_021", None, 0, None),
    ("metal1_run_12_021", "M1.e", 1, -0.01),
    ("metal1_worse_left", "M1.e", 2, -0.02),
    ("metal1_worse_right", "M1.e", 2, -0.02),
    ("metal1_very_wide_055", "M1.f", 1, -0.05),
    ("metal2_narrow_039_023", None, 0, None),
    ("metal3_very_wide_055", "M3.f", 1, -0.05),
    ("metal3_very_wide_065", None, 0, 0.05),
    ("metal3_very_wide_short_run_055", None, 0, None),
    ("topmetal2_49", "TM2.bR", 1, -0.1),
    ("topmetal2_51", None, 0, 0.1),
    ("topmetal2_short_run_49", None, 0, None),
    ("metal2_in_rotated_cell", "M2.e", 1, -0.01),
]
for number in range(2, 6):
    WIDE_CASES.append((f"metal{number}_wide_023", f"M{number}.e", 1, -0.01))
    WIDE_CASES.append((f"metal{number}_wide_025", None, 0, 0.01))


@pytest.mark.parametrize("case, rule, violations, margin", WIDE_CASES)
def test_wide_space(layouts, case, rule, violations, margin):
    result, figures = judged(layouts, case)
    assert result.returncode == (1 if violations else 0)
    assert int(figures["wide_space_violations"]) == violations
    if margin is None:
        assert figures["wide_space_worst_margin_um"] == "none"
    else:
        assert float(figures["wide_space_worst_margin_um"]) == pytest.approx(margin, abs=0.0005)
    reported = re.findall(r"^(\S+) violation on (\S+) at", result.stdout, re.M)
    layer = "TopMetal2" if case.startswith("topmetal2") else f"Metal{case[5]}"
    assert reported == [(rule, layer)] * violations


def test_wide_space_reports_each_space(layouts):
    result, _ = judged(layouts, "metal1_worse_right")
    spaces = re.findall(r"space (\S+) um beside", result.stdout)
    assert spaces == ["0.200", "0.210"]


# LAYOUTS THAT CANNOT BE JUDGED

def refused(path, *extra):
    result, figures = run(path, *extra)
    assert result.returncode == 2, result.stdout + result.stderr
    return result, figures


def test_missing_file_fails(tmp_path):
    result, figures = refused(tmp_path / "absent.gds")
    assert "no such file" in result.stderr
    assert not figures


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, figures = refused(path)
    assert "cannot read" in result.stderr
    assert not figures


def test_empty_top_cell_fails(layouts):
    _, figures = refused(layouts / "empty_top.gds")
    assert not figures


def test_several_top_cells_need_a_name(layouts):
    refused(layouts / "two_tops.gds")
    result, figures = run(layouts / "two_tops.gds", "first")
    assert result.returncode == 1
    assert int(figures["wide_space_violations"]) == 1


def test_unknown_top_cell_fails(layouts):
    refused(layouts / "metal1_wide_023.gds", "no_such_cell")


def test_layout_without_nplus_is_not_a_pass(layouts):
    result, figures = refused(layouts / "lu_b_no_nplus.gds")
    assert "lu_b_violations" not in figures
    assert "LU.b cannot be judged" in result.stdout


def test_layout_declared_without_nplus_passes_with_its_reason(layouts):
    result, figures = run(layouts / "lu_b_no_nplus.gds", "--without-nplus", "MIMs only")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b not applicable: no N+ active outside NWell (MIMs only)" in result.stdout
    assert "lu_b_violations" not in figures
    assert figures["wide_space_violations"] == "0"


def test_declaration_without_nplus_is_refused_where_nplus_lies(layouts):
    result, figures = refused(layouts / "lu_b_19.gds", "--without-nplus", "MIMs only")
    assert "--without-nplus given, but 1 N+ shapes lie outside NWell" in result.stdout
    assert "lu_b_violations" not in figures


def test_layout_without_metal_is_not_a_pass(layouts):
    result, figures = refused(layouts / "lu_b_no_metal.gds")
    assert "wide_space_violations" not in figures
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(19.0, abs=0.002)
