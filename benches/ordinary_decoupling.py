import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402
from spicerun import run_ngspice, spiceinit  # noqa: E402

# The decap block gives way to 10 pF of the kit's MIM from VDD to VSS, the chip's ordinary
# decoupling, so the tank current returns through it and the bondwires.
DECAP_LINE = "xdecap VDD vddt VSS decap"
ORDINARY = "xdecap VDD VSS cap_cmim w=81.65e-6 l=81.65e-6 m=1"


def deck(root, folder):
    with open(os.path.join(root, "circuits", "enktune_lna.spice")) as handle:
        top = handle.read()
    if top.count(DECAP_LINE) != 1:
        raise rf.MeasureError(f"enktune_lna.spice holds no single line '{DECAP_LINE}'")
    with open(os.path.join(folder, "enktune_lna_ordinary.spice"), "w") as handle:
        handle.write(top.replace(DECAP_LINE, ORDINARY))

    with open(os.path.join(root, "benches", "lna_ac.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in ((".include circuits/enktune_lna.spice", ".include enktune_lna_ordinary.spice"),
                     ("ac lin 241 1.9e9 3.1e9", "ac lin 361 1.9e9 3.7e9"),
                     ("lna_ac_code", "ordinary_code")):
        if old not in body:
            raise rf.MeasureError(f"lna_ac.sp holds no '{old}'")
        body = body.replace(old, new)
    includes = "".join(f".include {os.environ[name]}\n" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return f"{title} (ordinary decoupling only)\n{includes}{body}"


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder, root)
    try:
        run_ngspice(folder, "ordinary.sp", deck(root, folder), [f"ordinary_code{code}.txt" for code in range(16)])
        tables = [rf.read_table(path) for path in rf.code_tables(folder, "ordinary")]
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
