import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tune_fsm.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tune_fsm_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "fsm_cosim.sp"
UNKNOWN_STAND_IN = ROOT / "tests" / "cases" / "tune_fsm_unknown.sv"

# 16 start codes times 301 peak positions, 32 forced runs and 2 resets during a search
FULL_RUNS = 16 * 301 + 32 + 2
# bad inputs: no tone at five latch offsets and eight draws of a latch on noise, 16 start codes each;
# a tone at and beyond each end of the bank at five positions, 16 start codes each; reset during the
# search from 3 start codes at 10 clocks, 2 phases and 2 lengths
BAD_INPUT_RUNS = (5 + 8) * 16 + 2 * 5 * 16 + 3 * 10 * 2 * 2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text, names):
    """Integer or real figures printed as 'name = number'; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def compile_testbench(work, rtl=RTL, testbench=TESTBENCH):
    target = work / "tune_fsm_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(rtl), str(testbench)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_testbench(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                            timeout=300)
    return result.returncode, result.stdout + result.stderr


# SELF-CHECKING TESTBENCH
@pytest.fixture(scope="module")
def testbench_image(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("tune_fsm_tb"))


def test_search_ends_at_best_code(testbench_image):
    code, text = run_testbench(testbench_image)
    result = figures(text, ["runs", "failures", "worst_clocks", "worst_code_error"])
    assert code == 0, text[-3000:]
    assert result["failures"] == 0
    assert result["runs"] == FULL_RUNS
    assert result["worst_clocks"] <= 40
    assert result["worst_code_error"] <= 0.5


@pytest.mark.parametrize("offset_mv", ["5", "-5"])
def test_search_with_latch_offset(testbench_image, offset_mv):
    # The best-code check is off with an offset; every other check stays on.
    code, text = run_testbench(testbench_image, f"+offset_mv={offset_mv}", "+peak_step=10")
    result = figures(text, ["failures", "worst_clocks", "worst_code_error"])
    assert code == 0, text[-3000:]
    assert result["failures"] == 0
    assert result["worst_clocks"] <= 40
    assert 0.5 < result["worst_code_error"] <= 1.5


BAD_INPUT_FIGURES = ["failures", "bad_input_runs", "bad_input_worst_clocks", "bad_input_worst_end_error"]


def test_bad_inputs_ideal_latch(testbench_image):
    # No tone, a tone beyond either end of the bank and reset during the search: done, a defined code
    # and at most 40 clocks in every run; the end code nearest the tone, and after a restart the best code.
    code, text = run_testbench(testbench_image, "+peak_low=700", "+peak_high=700")
    result = figures(text, BAD_INPUT_FIGURES)
    assert code == 0, text[-3000:]
    assert result["failures"] == 0
    assert result["bad_input_runs"] == BAD_INPUT_RUNS
    assert result["bad_input_worst_clocks"] <= 40
    assert result["bad_input_worst_end_error"] == 0


@pytest.mark.parametrize("offset_mv", ["8", "-8"])
def test_bad_inputs_with_latch_offset(testbench_image, offset_mv):
    # With 4 sigma of latch offset and visit errors the final-code checks are off; done, a defined code
    # and the clock count stay checked. A tone at or just beyond an end can then end one code inside
    # the bank (doc/bad_inputs.md).
    code, text = run_testbench(testbench_image, f"+offset_mv={offset_mv}", "+spread_mv=1.5", "+seed=7",
                               "+peak_low=700", "+peak_high=700")
    result = figures(text, BAD_INPUT_FIGURES)
    assert code == 0, text[-3000:]
    assert result["failures"] == 0
    assert result["bad_input_runs"] == BAD_INPUT_RUNS
    assert result["bad_input_worst_clocks"] <= 40
    assert result["bad_input_worst_end_error"] <= 1


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(RuntimeError):
        compile_testbench(tmp_path, testbench=tmp_path / "absent_tb.sv")


@pytest.mark.parametrize("text", [
    "runs = 10\nfailures = \n",
    "runs = 10\nfailures = none\n",
    "runs = 10\n",
    "runs = 10\nfailures = 0\nfailures = 0\n",
    "",
])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        figures(text, ["runs", "failures"])


# CO-SIMULATION
def run_cosim(work, timeout=300):
    result = subprocess.run(["ngspice", "-b", str(COSIM_DECK)], cwd=work, capture_output=True,
                            text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def test_cosim_deck(tmp_path):
    # ngspice lowers the case of the RTL path, so the image sits in the run folder.
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tune_fsm.vvp"), str(RTL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    code, text = run_cosim(tmp_path)
    assert code == 0, text[-3000:]
    result = figures(text, ["final_code", "clocks"])
    assert result["final_code"] == 10  # peak at code 10.3
    # 3 clocks to the first step, coarse walk 0 4 8 12 15 and a held step, sweep of 9 and a held step
    assert result["clocks"] == 35


def test_cosim_without_rtl_fails(tmp_path):
    # Without its RTL image ngspice either exits 0 after failed measures or
    # hangs in d_cosim; in both cases no figure may appear.
    try:
        _, text = run_cosim(tmp_path, timeout=30)
    except subprocess.TimeoutExpired as stopped:
        text = (stopped.stdout or b"").decode(errors="replace")
    with pytest.raises(ValueError):
        figures(text, ["final_code", "clocks"])


# RESET BENCH
def run_reset_bench(work, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run(["sh", "benches/logic_reset.sh", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def test_reset_bench_on_rtl(tmp_path):
    code, out, err = run_reset_bench(tmp_path)
    assert code == 0, err
    assert figures(out, ["unknown_outputs"])["unknown_outputs"] == 0


def test_reset_bench_counts_unknown_bits(tmp_path):
    code, out, err = run_reset_bench(tmp_path, str(UNKNOWN_STAND_IN))
    assert code == 0, err
    assert figures(out, ["unknown_outputs"])["unknown_outputs"] == 3


def test_reset_bench_without_rtl_fails(tmp_path):
    code, out, _ = run_reset_bench(tmp_path, str(tmp_path / "absent.sv"))
    assert code != 0
    assert "unknown_outputs" not in out
