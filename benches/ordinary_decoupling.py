import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402
from spicerun import run_ngspice, spiceinit, with_params  # noqa: E402

# The core's tank decap is taken out and the decap block gives way to 10 pF of the kit's MIM
# from VDD to VSS, the chip's ordinary decoupling, so the tank current returns through it, the
# 5 ohm feed and the bondwires.
ORDINARY = ".subckt decap vdd vss\nxordinary vdd vss cap_cmim w=81.65e-6 l=81.65e-6 m=1\n.ends\n"


def without_tank_decap(text):
    """The cells netlist less the tank decap: MOS gated by vddt with every other terminal on vss,
    and MIMs from vddt to vss."""
    kept, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        nets = [word.split("__")[0] for word in words[1:5]]
        mos = len(words) > 5 and words[5] in ("sg13_lv_nmos",) and nets[1] == "vddt" and {nets[0], nets[2], nets[3]} == {"vss"}
        mim = len(words) > 3 and words[3] == "cap_cmim" and set(nets[:2]) == {"vddt", "vss"}
        if words and words[0][0] in "Xx" and (mos or mim):
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise rf.MeasureError("the cells netlist holds no tank decap device")
    return "\n".join(kept) + "\n"


def with_ordinary_decap(text):
    """The cells netlist with the decap block defined as the ordinary MIM; the bench's cells
    must not hold the decap block itself."""
    if any(line.lower().split()[:2] == [".subckt", "decap"] for line in text.splitlines()):
        raise rf.MeasureError("the cells netlist holds the decap block, which this run replaces")
    return text + ORDINARY


def deck(root, folder):
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = with_ordinary_decap(without_tank_decap(handle.read()))
    with open(os.path.join(folder, "cells_ordinary.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(root, "benches", "lna_ac.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    includes = f".include {os.environ['SIGNOFF_HEADER']}\n.include cells_ordinary.spice\n"
    return with_params(f"{title} (ordinary decoupling only)\n{includes}{body}", {"ac_points": 361, "ac_stop": 3.7e9})


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder, root)
    try:
        run_ngspice(folder, "ordinary.sp", deck(root, folder), [f"lna_ac_code{code}.txt" for code in range(16)])
        tables = [rf.read_table(path) for path in rf.code_tables(folder, "lna_ac")]
        peaks = [rf.peak_frequency(rf.column(t, "frequency"), rf.column(t, "gain_db")) for t in tables]
        gains = [rf.value_at(rf.column(t, "frequency"), rf.column(t, "gain_db"), rf.CENTRE_HZ) for t in tables]
    except rf.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, (peak, gain) in enumerate(zip(peaks, gains)):
        print(f"code {code:2d}: peak {peak / 1e9:.4f} GHz, gain at 2.44 GHz {gain:.2f} dB")
    rf.print_figures({
        "lowest_peak_ghz": min(peaks) / 1e9,
        "highest_peak_ghz": max(peaks) / 1e9,
        "best_gain_db": max(gains),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
