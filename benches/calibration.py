import argparse
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402
from spicerun import bench_deck, run_ngspice, spiceinit, with_params  # noqa: E402

TONE_HZ = rf.CENTRE_HZ
SOURCE_PEAK_V = math.sqrt(8 * 50 * 1e-3 * 10 ** (-25 / 10))
RAMP_S = 1e-6
RESET_AFTER_90_S = 2e-6  # the datasheet's minimum reset time, used as it stands
SEARCH_LEAD_S = 100e-9
# ngspice keeps one largest step for a whole run, so the reset phase runs alone at steps of up
# to 1 ns, and its last node voltages start the search run at steps of at most 10 ps.
RESET_PHASE_S = 0.9 * RAMP_S + RESET_AFTER_90_S - SEARCH_LEAD_S
TONE_LEAD_S = 50e-9
TONE_RISE_S = 5e-9  # the tone's envelope rises over this, and is whole 45 ns before release
# The bench clock starts 300 ns before the reset phase ends, 400 ns before release. Each clock
# edge cuts the reset phase's step: at tt alone that phase took 146 s with the clock from 1.1 us,
# 35 s with it from 2.5 us and 9 s with no clock. vbias at release is compared with its final
# value, so a disturbance that the clock's start leaves on the bias shows in reset_bias_error_mv.
CLOCK_START_S = RESET_PHASE_S - 300e-9
SEARCH_CLOCK_S = 0.5e-9  # the RTL sets its outputs at its first clock edge, so the search run clocks at once
SEARCH_S = 400e-9
SETTLE_AFTER_DONE_S = 200e-9
WINDOW_S = 48 / TONE_HZ  # whole tone periods, so means carry no ripple
DRIFT_WINDOW_S = 24 / TONE_HZ
STEP_S = 10e-12  # .tran's step, which is also its largest step

SAVED = ["v(rfout)", "v(rfin)", "v(rfsrc)", "v(vss)", "v(vdd)", "v(clk)", "v(rst_n)", "v(done)",
         "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(cmp)", "v(det_en)", "v(track_a)", "v(track_b)",
         "v(xdut.hold_a)", "v(xdut.hold_b)", "v(xdut.strobe)", "v(xdut.vbias)", "i(vsupply)"]


def bank_drains(netlist):
    """The bank switches' drain nets: inside the bank's instance on the schematic, flattened
    to xbank_drainN in an extracted core."""
    with open(netlist) as handle:
        text = handle.read()
    if "xbank_drain0" in text:
        return [f"v(xdut.xcore.xbank_drain{bit})" for bit in range(4)]
    if "tune_bank" in text:
        return [f"v(xdut.xcore.xbank.drain{bit})" for bit in range(4)]
    raise rf.MeasureError(f"no bank drain nets in {netlist}")


def deck(root, name, params):
    return with_params(bench_deck(root, name), params)


def reset_params():
    return {"ramp": RAMP_S, "clock_start": CLOCK_START_S, "reset_phase": RESET_PHASE_S}


def search_params(source_peak_v=SOURCE_PEAK_V):
    """The search's source and times; source_peak_v 0 is the bad-input run with no tone at all."""
    return {"source_peak": source_peak_v, "source_hz": TONE_HZ, "source_delay": SEARCH_LEAD_S - TONE_LEAD_S,
            "source_rise": TONE_RISE_S,
            "search_lead": SEARCH_LEAD_S, "search_clock": SEARCH_CLOCK_S, "step": STEP_S,
            "stop": SEARCH_LEAD_S + SEARCH_S + SETTLE_AFTER_DONE_S + 2 * WINDOW_S}


def write_search_inputs(folder, initial, saved):
    """calibration.ic from the reset phase's last state, and calibration_save.inc."""
    with open(os.path.join(folder, "calibration.ic"), "w") as handle:
        handle.write("".join(f".ic v({node})={value:.9g}\n" for node, value in initial.items()))
    with open(os.path.join(folder, "calibration_save.inc"), "w") as handle:
        handle.write(f".save {' '.join(saved)}\n")


def saved_table(path, saved):
    """The search's table by the names it was saved under: wrdata's 'all' writes v(x) as x and
    i(v) as v#branch."""
    table = rf.read_table(path)
    columns = {}
    for name in saved:
        written = name[2:-1] + "#branch" if name.startswith("i(") else name[2:-1]
        columns[name] = rf.column(table, written, path)
    columns["time"] = rf.column(table, "time", path)
    return columns


# Nodes left free in the search's operating point: the ends of every inductor, so the
# inductor currents come from that operating point and not from clamps, and the nodes that
# the logic's bridges drive.
FREE_NODES = {"supply", "board", "source", "tone", "vdd", "vss", "rfin", "rfsrc", "xdut.tank", "xdut.vddt",
              "code3", "code2", "code1", "code0", "det_en", "track_a", "track_b", "reset_a", "reset_b",
              "strobe_en", "done", "clock_en"}
FREE_PREFIXES = ("xpackage.", "xdut.xinductor.")


def final_state(path):
    """Node voltages at the last point of an ASCII raw file; branch currents and device nodes are left out."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        flat = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise rf.MeasureError(f"{path} is not an ASCII raw file: {error}") from None
    if len(flat) != points * (count + 1):
        raise rf.MeasureError(f"{path}: {len(flat)} numbers for {points} points of {count} vectors")
    last = flat[-count:]
    state = {}
    for name, value in zip(names, last):
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if node in FREE_NODES or node.startswith(FREE_PREFIXES):
            continue
        state[node] = float(value)
    if not state:
        raise rf.MeasureError(f"{path} holds no node voltage")
    return state


def code_at(table, at_time, vdd):
    value = 0
    for bit in range(4):
        level = float(np.interp(at_time, table["time"], table[f"v(code{bit})"]))
        value += (level > vdd / 2) << bit
    return value


def transient_figures(table, vdd, drains):
    time = table["time"]
    release = rf.first_rise(time, table["v(rst_n)"], vdd / 2)
    done = rf.first_rise(time, table["v(done)"], vdd / 2)
    if done <= release:
        raise rf.MeasureError("done was high before reset release")
    start = done + SETTLE_AFTER_DONE_S
    if start + WINDOW_S > time[-1]:
        raise rf.MeasureError("the run ends before the measurement window after done")

    output = rf.tone_amplitude(time, table["v(rfout)"], TONE_HZ, start, start + WINDOW_S)
    supply = -rf.window_mean(time, table["i(vsupply)"], start, start + WINDOW_S)
    gate = table["v(rfin)"]
    drift = (rf.window_mean(time, gate, done - DRIFT_WINDOW_S, done)
             - rf.window_mean(time, gate, release + 20e-9, release + 20e-9 + DRIFT_WINDOW_S))
    after = time >= release
    switch_vds = max(float(np.max(table[drain][after] - table["v(vss)"][after])) for drain in drains)
    vbias = table["v(xdut.vbias)"]
    bias_error = float(np.interp(release, time, vbias)) - rf.window_mean(time, vbias, start, start + WINDOW_S)
    figures = {
        "clocks": len(rf.rising_edges(time, table["v(clk)"], vdd / 2, release, done)),
        "gain_db": 20 * math.log10(output / SOURCE_PEAK_V),
        "power_mw": 1e3 * vdd * supply,
        "final_code": code_at(table, start + WINDOW_S, vdd),
        "m1_gate_drift_mv": 1e3 * abs(drift),
        "switch_vds_max_v": switch_vds,
        "reset_bias_error_mv": 1e3 * abs(bias_error),
    }
    return figures, release, done


def code_levels(table, at_time, vdd):
    """The code read at at_time, and how many of its bits sit between 20% and 80% of the supply,
    where the logic's bridges put an unknown output (mid-supply)."""
    unknown = 0
    for bit in range(4):
        level = float(np.interp(at_time, table["time"], table[f"v(code{bit})"]))
        unknown += 0.2 * vdd < level < 0.8 * vdd
    return code_at(table, at_time, vdd), unknown


def no_tone_figures(table, vdd):
    """Bad input: the search with no tone at all, so the latch decides on its offset and noise alone.
    A search that never ends is a figure here (done 0, clocks to the end of the run), not an error."""
    time = table["time"]
    release = rf.first_rise(time, table["v(rst_n)"], vdd / 2)
    try:
        done = rf.first_rise(time, table["v(done)"], vdd / 2)
    except rf.MeasureError:
        done = None
    if done is not None and done <= release:
        raise rf.MeasureError("done was high before reset release")
    end = done if done is not None else float(time[-1])
    read_at = min(done + SETTLE_AFTER_DONE_S, float(time[-1])) if done is not None else float(time[-1])
    code, unknown = code_levels(table, read_at, vdd)
    after = time >= read_at
    figures = {
        "done": int(done is not None and float(np.min(table["v(done)"][after])) > 0.8 * vdd),
        "clocks": len(rf.rising_edges(time, table["v(clk)"], vdd / 2, release, end)),
        "final_code": code,
        "code_unknown_bits": unknown,
    }
    return figures, release, end


def strobe_log(table, vdd, release, done):
    time = table["time"]
    for number, edge in enumerate(rf.rising_edges(time, table["v(xdut.strobe)"], vdd / 2, release, done + 20e-9)):
        held_a = float(np.interp(edge, time, table["v(xdut.hold_a)"]))
        held_b = float(np.interp(edge, time, table["v(xdut.hold_b)"]))
        decision = float(np.interp(edge + 4e-9, time, table["v(cmp)"])) > vdd / 2
        tracking = [name for name in ("a", "b") if float(np.interp(edge, time, table[f"v(track_{name})"])) > vdd / 2]
        print(f"strobe {number:2d} at {edge * 1e9:8.2f} ns: code before {code_at(table, edge - 0.5e-9, vdd):2d}, "
              f"hold_a {held_a:.4f} V, hold_b {held_b:.4f} V, a-b {1e3 * (held_a - held_b):+7.2f} mV, cmp {int(decision)}, "
              f"tracking {' '.join(tracking) or 'none'}")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Whole-circuit calibration: reset phase, search, AC at the final code")
    parser.add_argument("--no-tone", action="store_true",
                        help="bad input: no tone at all during the search (amplitude 0); prints done, the final "
                             "code, its unknown bits and the clocks to done in place of the default figures")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder, root)
    # ngspice lowers the case of the RTL's path, and can hang rather than fail without the file.
    compiled = os.path.join(root, "build", "rtl", "tune_fsm.vvp")
    if not os.path.isfile(compiled):
        print(f"error: no {compiled}; run make rtl", file=sys.stderr)
        return 1
    link = os.path.join(folder, "tune_fsm.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(compiled, link)

    try:
        begin = time.monotonic()
        run_ngspice(folder, "calibration_reset.sp", deck(root, "calibration_reset.sp", reset_params()),
                    ["calibration_reset.raw"])
        drains = bank_drains(os.environ["SIGNOFF_NETLIST"])
        write_search_inputs(folder, final_state(os.path.join(folder, "calibration_reset.raw")), SAVED + drains)
        source_peak_v = 0.0 if options.no_tone else SOURCE_PEAK_V
        run_ngspice(folder, "calibration_search.sp", deck(root, "calibration_search.sp", search_params(source_peak_v)),
                    ["calibration_tran.txt"])
        table = saved_table(os.path.join(folder, "calibration_tran.txt"), SAVED + drains)
        seconds = time.monotonic() - begin
        if options.no_tone:
            return no_tone_main(root, folder, table, vdd, seconds)
        figures, release, done = transient_figures(table, vdd, drains)
        strobe_log(table, vdd, release, done)

        run_ngspice(folder, "calibration_ac.sp", deck(root, "calibration_ac.sp", {"code": figures["final_code"]}),
                    ["calibration_ac.txt"])
        ac = rf.read_table(os.path.join(folder, "calibration_ac.txt"))
        peak = rf.peak_frequency(rf.column(ac, "frequency"), rf.column(ac, "gain_db"))
    except rf.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures["peak_offset_mhz"] = abs(peak - TONE_HZ) / 1e6
    figures["final_peak_ghz"] = peak / 1e9
    figures["transient_s"] = seconds
    rf.print_figures(figures)
    return 0


def no_tone_main(root, folder, table, vdd, seconds):
    """The no-tone run's figures; the AC run at the final code only where the search ended on a defined code."""
    figures, release, end = no_tone_figures(table, vdd)
    strobe_log(table, vdd, release, end)
    if figures["done"] and not figures["code_unknown_bits"]:
        run_ngspice(folder, "calibration_ac.sp", deck(root, "calibration_ac.sp", {"code": figures["final_code"]}),
                    ["calibration_ac.txt"])
        ac = rf.read_table(os.path.join(folder, "calibration_ac.txt"))
        figures["final_peak_ghz"] = rf.peak_frequency(rf.column(ac, "frequency"), rf.column(ac, "gain_db")) / 1e9
    figures["transient_s"] = seconds
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
