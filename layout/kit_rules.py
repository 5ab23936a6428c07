#!/usr/bin/env python3
import argparse
import math
import os
import sys
import traceback
from collections import namedtuple

try:
    import klayout.db as db
except ImportError:
    print("kit_rules: this Python has no klayout module (use $PYTHON_EXE)", file=sys.stderr)
    sys.exit(2)

# LAYERS
# GDS numbers are those of the kit's KLayout layer properties and of the layer
# definitions in the kit's KLayout DRC deck. Only drawing purposes are read, as the deck does.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# Values and rule names are those of the SG13G2 layout rules, sections 5.16 Metal1,
# 5.17 Metal(n=2-5), 5.25 TopMetal2 and 7.2 Latch-up Guidelines, as tabled in the kit's
# KLayout DRC deck. TM2.bR is a recommended rule there and is checked here as a hard one.
# The deck leaves IND regions out of TM2.bR. They are kept in here, since the core holds
# no drawn inductor.
LU_B_REACH = 20.0  # um from N+ active in PWell to a pSD-PWell tie

WideRule = namedtuple("WideRule", "name layer width run space")
WIDE_SPACE_RULES = [
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Polygon standing in for a circle of reach. Its vertices lie on the circle, so the reach
# falls short by at most 1 - cos(pi/512) of the radius (0.4 nm at 20 um), on the strict side.
DISK_SIDES = 512


class CannotJudge(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotJudge(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotJudge(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotJudge(f"no cell named {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotJudge(f"no top cell in {path}")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CannotJudge(f"several top cells in {path} ({names}): name one")
        cell = tops[0]

    if cell.bbox().empty():
        raise CannotJudge(f"top cell {cell.name} of {path} holds no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(box, scale):
    return f"({box.center().x * scale:.3f}, {box.center().y * scale:.3f}) um"


# LU.B

def disk(radius):
    step = 2 * math.pi / DISK_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_SIDES)])


def beyond_reach(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def check_lu_b(layout, cell, without_nplus=None):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty() and not without_nplus:
        raise CannotJudge("no Activ shapes")

    # Same derivations as the deck's pwell, nactiv, ptap and nact_fet
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
             - (digisub - digisub.sized(-1)))
    psd = shapes(layout, cell, PSD)
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    # A block declared without N+ is held to that declaration
    if without_nplus:
        if not nplus.is_empty():
            raise CannotJudge(f"--without-nplus given, but {nplus.count()} N+ shapes lie outside NWell")
        print(f"LU.b not applicable: no N+ active outside NWell ({without_nplus})")
        return 0
    if nplus.is_empty():
        raise CannotJudge("no N+ active outside NWell")
    print(f"LU.b: N+ active in PWell {nplus.area() * dbu * dbu:.3f} um2 in {nplus.count()} shapes, "
          f"substrate ties in {ties.count()} shapes")

    # Every part of N+ beyond the reach is flagged, where the deck flags only N+ shapes
    # that lie wholly beyond it.
    reach = round(LU_B_REACH / dbu)
    if ties.is_empty():
        outside = nplus.merged()
        worst = None
    else:
        outside = beyond_reach(nplus, ties, reach).merged()

        # Smallest radius that covers every N+ point, to the database unit
        if outside.is_empty():
            low, high = 0, reach
        else:
            span = (nplus + ties).bbox()
            low = reach
            high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / DISK_SIDES)) + 2
        while high - low > 1:
            middle = (low + high) // 2
            if beyond_reach(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = high

    pieces = sorted(outside.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    for piece in pieces:
        print(f"LU.b violation: N+ beyond {LU_B_REACH:g} um of a substrate tie at {place(piece.bbox(), dbu)}, "
              f"{piece.area() * dbu * dbu:.3f} um2")
    if worst is None:
        print("LU.b: no substrate tie in the layout")
    print(f"lu_b_violations = {len(pieces)}")
    print(f"lu_b_worst_distance_um = {'none' if worst is None else f'{worst * dbu:.3f}'}")
    return len(pieces)


# WIDE-METAL SPACING

def check_wide_space(layout, cell):
    # Work on a grid of half database units, so that every width threshold halves exactly
    half = layout.dbu / 2
    double = db.ICplxTrans(2.0, 0, False, 0, 0)

    def units(value):
        return round(value / half)

    violations = []
    margins = []
    drawn = 0
    for layer, numbers in METALS.items():
        metal = shapes(layout, cell, numbers)
        rules = [rule for rule in WIDE_SPACE_RULES if rule.layer == layer]
        if metal.is_empty():
            print(f"{layer}: no shapes, {', '.join(rule.name for rule in rules)} not applicable")
            continue
        drawn += 1
        metal = metal.transformed(double).merged()

        notes = []
        for rule in rules:
            half_width = units(rule.width) // 2
            wide = metal.sized(-half_width).sized(half_width)
            if wide.is_empty():
                notes.append(f"{rule.name} no line wider than {rule.width:g} um")
                continue

            # Shielding stays off because a wide line's own edges would hide a wide neighbour
            def pairs(distance):
                return metal.separation_check(wide, units(distance), False, db.Region.Projection, None,
                                              units(rule.run) + 1, None, False).each()

            window = [pair.distance() * half for pair in pairs(2 * rule.space)]
            if window:
                margins.append(min(window) - rule.space)
                notes.append(f"{rule.name} tightest {min(window):.3f} um")
            else:
                notes.append(f"{rule.name} no covered neighbour within {2 * rule.space:g} um")

            found = [(pair.polygon(1), pair.distance()) for pair in pairs(rule.space)]
            markers = db.Region([polygon for polygon, _ in found]).merged()
            for marker in markers.each():
                space = min(distance for polygon, distance in found
                            if marker.inside(polygon.bbox().center())) * half
                violations.append((space - rule.space, rule, marker.bbox(), space))
        print(f"{layer}: {metal.count()} shapes, {', '.join(notes)}")

    if drawn == 0:
        raise CannotJudge("no shapes on Metal1 to Metal5 or TopMetal2")

    for margin, rule, box, space in sorted(violations, key=lambda item: (item[0], item[2].left, item[2].bottom)):
        print(f"{rule.name} violation on {rule.layer} at {place(box, half)}: space {space:.3f} um "
              f"beside a line wider than {rule.width:g} um, needs {rule.space:g} um")
    print(f"wide_space_violations = {len(violations)}")
    print(f"wide_space_worst_margin_um = {f'{min(margins):.3f}' if margins else 'none'}")
    return len(violations)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spaces on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (needed when the file has several)")
    parser.add_argument("--without-nplus", metavar="REASON",
                        help="the block holds no N+ diffusion by design, for this reason")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.top)
    except CannotJudge as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print(f"top cell {cell.name} of {args.gds}, database unit {layout.dbu:g} um")

    status = 0
    checks = (("LU.b", lambda: check_lu_b(layout, cell, args.without_nplus)),
              ("wide-metal spacing", lambda: check_wide_space(layout, cell)))
    for name, check in checks:
        try:
            if check():
                status = max(status, 1)
        except CannotJudge as error:
            print(f"{name} cannot be judged: {error}")
            status = 2
    return status


if __name__ == "__main__":
    # A crash must never read as a count of violations
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
