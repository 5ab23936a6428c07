#!/usr/bin/env python3
import os
import re
import sys

import klayout.db as db

# Layer numbers are looked up by name in the kit's own layer properties rather than typed in,
# so that a wrong number in the script under test shows up as a failed case.
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Metal1.drawing",
         "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]
DBU = 0.001


def kit_layers():
    with open(LAYER_PROPERTIES) as handle:
        text = handle.read()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source and name.group(1) in NAMES:
            layers[name.group(1).replace(".drawing", "")] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in NAMES if name.replace(".drawing", "") not in layers]
    if missing:
        raise SystemExit(f"not in {LAYER_PROPERTIES}: {', '.join(missing)}")
    return layers


LAYERS = kit_layers()


class Sketch:
    """A cell drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left, bottom, right, top)

    def lines(self, layer, left, bottom, widths, space, length):
        """Two horizontal lines, the first one below, with the given space between them."""
        self.box(layer, left, bottom, left + length, bottom + widths[0])
        self.box(layer, left, bottom + widths[0] + space, left + length, bottom + widths[0] + space + widths[1])


# BACKGROUNDS
# Each case carries a little of the other rule's layers, since the script refuses to judge
# a layout that lacks them. Neither piece comes near a rule limit.

def lu_b_background(sketch):
    sketch.tie(-60, -60, -59, -59)
    sketch.box("Activ", -57, -60, -56, -59)


def metal_background(sketch):
    sketch.box("Metal1", -60, -70, -58, -69.8)


# LU.B CASES

def lu_b_line(sketch, distance, length=2.0):
    """Tie at the origin and N+ to its right whose far edge is the given distance from the tie."""
    sketch.tie(0, 0, 1, 1)
    sketch.box("Activ", 1 + distance - length, 0, 1 + distance, 1)


def lu_b_19(sketch):
    lu_b_line(sketch, 19.0)


def lu_b_21(sketch):
    lu_b_line(sketch, 21.0)


def lu_b_nwell(sketch):
    lu_b_line(sketch, 3.0)
    sketch.box("NWell", 40, -5, 60, 10)
    sketch.box("Activ", 45, 0, 47, 1)


def lu_b_pplus_in_nwell(sketch):
    lu_b_line(sketch, 29.0)
    sketch.box("NWell", 20, -5, 27, 10)
    sketch.tie(23, 0, 24, 1)


def lu_b_pwell_block(sketch):
    lu_b_line(sketch, 3.0)
    sketch.box("PWell.block", 25, -5, 35, 5)
    sketch.box("Activ", 30, 0, 31, 1)


def lu_b_nsd_block(sketch):
    lu_b_line(sketch, 3.0)
    sketch.box("nSD.block", 29, -1, 32, 2)
    sketch.box("Activ", 30, 0, 31, 1)


def lu_b_diagonal_pass(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.box("Activ", 13, 13, 14, 14)


def lu_b_diagonal_fail(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.box("Activ", 15, 15, 16, 16)


def lu_b_pair(sketch, right, left):
    sketch.tie(0, 0, 1, 1)
    sketch.box("Activ", 1 + right - 4, 0, 1 + right, 1)
    sketch.box("Activ", -left, 0, -left + 4, 1)


def lu_b_pair_near_right(sketch):
    lu_b_pair(sketch, 21.0, 23.0)


def lu_b_pair_far_right(sketch):
    lu_b_pair(sketch, 23.0, 21.0)


def lu_b_no_tie(sketch):
    sketch.box("Activ", 0, 0, 2, 1)


def lu_b_no_nplus(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.box("NWell", 5, -5, 15, 5)
    sketch.box("Activ", 8, 0, 9, 1)


# WIDE-METAL CASES

def metal1_wide_021(sketch):
    sketch.lines("Metal1", 0, 0, (0.5, 0.2), 0.21, 2.0)


def metal1_wide_023(sketch):
    sketch.lines("Metal1", 0, 0, (0.5, 0.2), 0.23, 2.0)


def metal1_both_wide_021(sketch):
    sketch.lines("Metal1", 0, 0, (0.5, 0.5), 0.21, 2.0)


def metal1_narrow_021(sketch):
    sketch.lines("Metal1", 0, 0, (0.3, 0.2), 0.21, 2.0)


def metal1_run(run):
    def draw(sketch):
        sketch.box("Metal1", 0, 0, 5, 0.5)
        sketch.box("Metal1", 2, 0.71, 2 + run, 0.91)
    return draw


def metal1_pair(sketch, first, second):
    sketch.lines("Metal1", 0, 0, (0.5, 0.2), first, 2.0)
    sketch.lines("Metal1", 10, 0, (0.5, 0.2), second, 2.0)


def metal1_worse_left(sketch):
    metal1_pair(sketch, 0.20, 0.21)


def metal1_worse_right(sketch):
    metal1_pair(sketch, 0.21, 0.20)


def metal1_very_wide_055(sketch):
    sketch.lines("Metal1", 0, 0, (10.5, 10.5), 0.55, 11.0)


def metal3_very_wide_055(sketch):
    sketch.lines("Metal3", 0, 0, (10.5, 10.5), 0.55, 11.0)


def metal3_very_wide_065(sketch):
    sketch.lines("Metal3", 0, 0, (10.5, 10.5), 0.65, 11.0)


def metal3_very_wide_short_run_055(sketch):
    sketch.box("Metal3", 0, 0, 12, 10.5)
    sketch.box("Metal3", 3, 11.05, 15, 21.55)


def metal2_narrow_039_023(sketch):
    sketch.lines("Metal2", 0, 0, (0.39, 0.2), 0.23, 2.0)


def topmetal2_49(sketch):
    sketch.lines("TopMetal2", 0, 0, (5.5, 5.5), 4.9, 51.0)


def topmetal2_51(sketch):
    sketch.lines("TopMetal2", 0, 0, (5.5, 5.5), 5.1, 51.0)


def topmetal2_short_run_49(sketch):
    sketch.lines("TopMetal2", 0, 0, (5.5, 5.5), 4.9, 49.0)


def metal2_in_rotated_cell(sketch):
    child = Sketch(sketch.layout, "child")
    child.lines("Metal2", 0, 0, (0.5, 0.2), 0.23, 2.0)
    turn = db.DCplxTrans(1.0, 90, False, 30.0, 5.0)
    sketch.cell.insert(db.DCellInstArray(child.cell.cell_index(), turn))


def metal_for(layer, space):
    def draw(sketch):
        sketch.lines(layer, 0, 0, (0.5, 0.2), space, 2.0)
    return draw


# CASE TABLE

CASES = {
    "lu_b_19": (lu_b_19, True),
    "lu_b_21": (lu_b_21, True),
    "lu_b_nwell": (lu_b_nwell, True),
    "lu_b_pplus_in_nwell": (lu_b_pplus_in_nwell, True),
    "lu_b_pwell_block": (lu_b_pwell_block, True),
    "lu_b_nsd_block": (lu_b_nsd_block, True),
    "lu_b_diagonal_pass": (lu_b_diagonal_pass, True),
    "lu_b_diagonal_fail": (lu_b_diagonal_fail, True),
    "lu_b_pair_near_right": (lu_b_pair_near_right, True),
    "lu_b_pair_far_right": (lu_b_pair_far_right, True),
    "lu_b_no_tie": (lu_b_no_tie, True),
    "lu_b_no_nplus": (lu_b_no_nplus, True),
    "lu_b_no_metal": (lu_b_19, False),
    "metal1_wide_021": (metal1_wide_021, True),
    "metal1_wide_023": (metal1_wide_023, True),
    "metal1_both_wide_021": (metal1_both_wide_021, True),
    "metal1_narrow_021": (metal1_narrow_021, True),
    "metal1_run_09_021": (metal1_run(0.9), True),
    "metal1_run_10_021": (metal1_run(1.0), True),
    "metal1_run_12_021": (metal1_run(1.2), True),
    "metal1_worse_left": (metal1_worse_left, True),
    "metal1_worse_right": (metal1_worse_right, True),
    "metal1_very_wide_055": (metal1_very_wide_055, True),
    "metal3_very_wide_055": (metal3_very_wide_055, True),
    "metal3_very_wide_065": (metal3_very_wide_065, True),
    "metal3_very_wide_short_run_055": (metal3_very_wide_short_run_055, True),
    "metal2_narrow_039_023": (metal2_narrow_039_023, True),
    "topmetal2_49": (topmetal2_49, True),
    "topmetal2_51": (topmetal2_51, True),
    "topmetal2_short_run_49": (topmetal2_short_run_49, True),
    "metal2_in_rotated_cell": (metal2_in_rotated_cell, True),
}
for number in range(2, 6):
    CASES[f"metal{number}_wide_023"] = (metal_for(f"Metal{number}", 0.23), True)
    CASES[f"metal{number}_wide_025"] = (metal_for(f"Metal{number}", 0.25), True)


def write_case(name, folder):
    draw, background = CASES[name]
    layout = db.Layout()
    layout.dbu = DBU
    sketch = Sketch(layout, "top")
    draw(sketch)
    if background:
        if name.startswith("lu_b"):
            metal_background(sketch)
        else:
            lu_b_background(sketch)
    layout.write(os.path.join(folder, f"{name}.gds"))


def write_special(folder):
    # Two top cells
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        sketch = Sketch(layout, name)
        metal1_wide_021(sketch)
        lu_b_background(sketch)
    layout.write(os.path.join(folder, "two_tops.gds"))

    # A top cell without shapes
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("top")
    layout.write(os.path.join(folder, "empty_top.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: kit_rule_layouts.py FOLDER")
    for case in CASES:
        write_case(case, sys.argv[1])
    write_special(sys.argv[1])
