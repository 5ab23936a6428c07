import io
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, PathPatch  # noqa: E402
from matplotlib.path import Path  # noqa: E402
from PIL import Image  # noqa: E402

# Run as: python doc/plot_layout.py GDS PNG, with a Python that has klayout and matplotlib.
# The picture is laid out for a page about 800 px wide and saved at 1.5 times that.

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# LAYERS
# bottom to top: name in the kit's layer properties, colour, fill opacity
LAYERS = [
    ("Activ", "#00b000", 0.55),
    ("GatPoly", "#bf4026", 0.7),
    ("PolyRes", "#7b2fbf", 0.8),
    ("Metal1", "#2a9fdf", 0.45),
    ("Metal2", "#7a7aa8", 0.4),
    ("Metal3", "#d80000", 0.35),
    ("Metal4", "#5fae1c", 0.35),
    ("Metal5", "#c2b000", 0.3),
    ("MIM", "#1f6f56", 0.45),
    ("TopMetal1", "#d08a3c", 0.25),
    ("TopMetal2", "#ff8000", 0.18),
]


# BLOCK LABELS
# Labels of the drawn blocks other than the core: text, point in um, offset of the text
# from it in um (none: on the block).
BLOCK_LABELS = {
    "strongarm": [
        ("RT", (-16.0, 0.0), None),
        ("M3", (8.0, 6.5), None),
        ("M1/M2 and dummies", (8.0, 0.0), None),
        ("M4", (8.0, -6.5), None),
        ("SR latch, buffer", (36.0, 0.0), (0.0, 17.0)),
    ],
    "peak_detector": [
        ("CG", (20.0, 71.0), None),
        ("CC", (40.0, 72.5), None),
        ("CS", (63.5, 67.1), None),
        ("CR", (91.5, 67.1), None),
        ("RG", (23.0, 56.5), (0.0, -9.0)),
        ("MR, MF, MR2", (40.0, 48.0), (18.0, -10.0)),
        ("mirror", (20.0, 28.0), None),
        ("hold caps", (100.0, 10.0), None),
        ("switches", (100.0, 27.0), (10.0, 14.0)),
        ("bleed", (83.8, 22.5), (-12.0, 10.0)),
    ],
    "bias_gen": [
        ("RISO", (2.0, 53.0), (12.0, 0.0)),
        ("CISO", (26.0, 78.0), None),
        ("CB", (26.0, 30.0), None),
        ("MP3, MP1/MP2, MP3", (80.0, 80.0), None),
        ("K pair", (61.5, 12.0), (0.0, 18.0)),
        ("MR, MRC", (89.0, 10.0), (8.0, 16.0)),
        ("detector branch", (121.0, 82.0), (-8.0, -24.0)),
    ],
    "decap": [
        ("8 x 70 um MIM", (148.0, 95.0), None),
    ],
}


def kit_layers():
    numbers = {}
    for entry in ElementTree.parse(PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and name.endswith(".drawing") and source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name.removesuffix(".drawing")] = (int(layer), int(datatype))
    missing = [name for name, _, _ in LAYERS if name not in numbers]
    if missing:
        sys.exit(f"{PROPERTIES} has no drawing layer for {', '.join(missing)}")
    return numbers


def script_variables(name, needed):
    """Numeric `set name value` lines of a layout script."""
    with open(os.path.join(LAYOUT, name)) as script:
        lines = re.findall(r"^\s*set (\w+) (-?[0-9.]+)\b", script.read(), re.M)
    values = {key: float(value) for key, value in lines}
    missing = [key for key in needed if key not in values]
    if missing:
        sys.exit(f"layout/{name} sets no {', '.join(missing)}")
    return values


def layer_path(layout, cell, layer_index):
    region = db.Region(cell.begin_shapes_rec(layer_index))
    region.merge()
    vertices, codes = [], []
    for polygon in region.each():
        polygon = polygon.to_dtype(layout.dbu)
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for contour in contours:
            vertices += [(p.x, p.y) for p in contour] + [(0, 0)]
            codes += [Path.MOVETO] + [Path.LINETO] * (len(contour) - 1) + [Path.CLOSEPOLY]
    return Path(vertices, codes) if vertices else None


def core_labels():
    """Block labels and pin label offsets of lna_core, placed as layout/lna_core.tcl and
    layout/tank_decap.tcl place the blocks; the literal ones are literal there too. Each label:
    text, the block's point, the text's offset from it in um (none: on the block)."""
    v = script_variables("lna_core.tcl", "ax ay pitch_x pitch_y fixed_side ccas_cx ccas_cy rout_x rx0 decap_x".split())
    decap = script_variables("tank_decap.tcl", ["width", "height"])
    cf_x = v["ax"] + 6 * v["pitch_x"] + 8.0 + v["fixed_side"] / 2
    bank_x = v["ax"] + 3 * v["pitch_x"]
    bank_y = v["ay"] + 2 * v["pitch_y"]
    decap_y = -32.4
    blocks = [
        ("M1", (40.0, 12.0), None),
        ("M2", (40.0, 19.0), None),
        ("Cex", (13.0, 4.6), (8.0, -10.0)),
        ("Ccas", (v["ccas_cx"], v["ccas_cy"]), None),
        ("Rb", (10.0, -14.0), (11.0, -3.0)),
        ("reset bypass", (36.0, -8.0), (24.0, -12.0)),
        ("Rcas", (48.0, 40.0), (7.0, 12.0)),
        ("Rout", (v["rout_x"] - 6.0, 30.0), (-7.0, -3.0)),
        ("capacitor bank", (bank_x, bank_y), None),
        ("CF", (cf_x, bank_y), None),
        ("bank switches", (bank_x, 20.0), None),
        ("feed resistors", (v["rx0"] + 19.0, 0.0), None),
        ("tank decap", (v["decap_x"] + decap["width"] / 2, decap_y + decap["height"] / 2), None),
    ]
    pin_offsets = {
        "rfin": (-8.0, 3.0),
        "rfsrc": (-8.0, -3.0),
        "vbias": (-12.0, 0.0),
        "vdd": (-8.0, -4.0),
        "rst": (18.0, 3.0),
        "rfout": (2.0, 10.0),
        "code1": (0.0, -12.0),
        "code3": (-4.0, -20.0),
        "code2": (6.0, -12.0),
        "code0": (2.0, -20.0),
        "tank": (0.0, 8.0),
        "vddt": (0.0, 10.0),
        "vss": (8.0, 0.0),
    }
    return blocks, pin_offsets


def ports_of(cell):
    """The block's ports, from the .subckt line of its schematic netlist."""
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    if not os.path.isfile(path):
        sys.exit(f"no netlist {path} for the ports of {cell} (make netlists)")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", cell]:
                return [word.lower() for word in words[2:]]
    sys.exit(f"{path} has no .subckt {cell}")


def outward_offsets(pins, box, margin, spacing):
    """Pin label offsets pointing out of the nearest edge, the labels in a row just outside it
    and at least spacing (x, y) apart along it."""
    edges = {}
    for name, (x, y) in pins.items():
        gaps = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
        edge = min(gaps, key=gaps.get)
        edges.setdefault(edge, []).append((name, x, y))
    offsets = {}
    for edge, entries in edges.items():
        vertical = edge in ("left", "right")
        entries.sort(key=lambda entry: entry[2] if vertical else entry[1])
        step = spacing[1] if vertical else spacing[0]
        places = [y if vertical else x for _, x, y in entries]
        for index in range(1, len(places)):
            places[index] = max(places[index], places[index - 1] + step)
        end = (box.top if vertical else box.right) + 0.3 * margin
        for index in reversed(range(len(places))):
            places[index] = min(places[index], end if index == len(places) - 1 else places[index + 1] - step)
        for (name, x, y), along in zip(entries, places):
            if vertical:
                label_x = box.left - 0.6 * margin if edge == "left" else box.right + 0.6 * margin
                offsets[name] = (label_x - x, along - y)
            else:
                label_y = box.bottom - 0.45 * margin if edge == "bottom" else box.top + 0.45 * margin
                offsets[name] = (along - x, label_y - y)
    return offsets


def scale_length(width):
    return next(length for length in (5, 10, 20, 50, 100, 200) if length >= width / 8)


# READ
if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py GDS PNG")
gds, png = sys.argv[1:]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
cell = top.name
box = top.dbbox()
numbers = kit_layers()

# PINS
texts = {}
for layer_index in layout.layer_indexes():
    for shape in top.shapes(layer_index).each(db.Shapes.STexts):
        texts[shape.text_string.lower()] = (shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
ports = ports_of(cell)
missing = sorted(set(ports) - set(texts))
if missing:
    sys.exit(f"{gds} has no pin label {', '.join(missing)}")
pins = {name: texts[name] for name in ports}
margin = 0.12 * max(box.width(), box.height())
span_x, span_y = box.width() + 2.2 * margin, box.height() + 2.2 * margin
if cell == "lna_core":
    blocks, pin_offsets = core_labels()
else:
    spacing = (0.1 * span_x, 0.07 * max(span_y, 0.45 * span_x))
    blocks, pin_offsets = BLOCK_LABELS.get(cell, []), outward_offsets(pins, box, margin, spacing)
unplaced = sorted(set(pins) ^ set(pin_offsets))
if unplaced:
    sys.exit(f"pin labels and their offsets differ for {', '.join(unplaced)} of {gds}")

# DRAW
width = 8.0
height = min(max(width * 0.82 * span_y / span_x / 0.98 + 0.9, 2.6), 6.0)
figure = plt.figure(figsize=(width, height), dpi=100)
axes = figure.add_axes((0.01, 0.7 / height, 0.98, 1.0 - 1.1 / height))
axes.set_aspect("equal", adjustable="datalim")
axes.set_axis_off()
axes.set_xlim(box.left - 1.1 * margin, box.right + 1.1 * margin)
axes.set_ylim(box.bottom - 1.1 * margin, box.top + 1.1 * margin)
for name, colour, opacity in LAYERS:
    path = layer_path(layout, top, layout.layer(*numbers[name]))
    if path is not None:
        axes.add_patch(PathPatch(path, facecolor=colour, alpha=opacity, linewidth=0))
        axes.add_patch(PathPatch(path, facecolor="none", edgecolor=colour, linewidth=0.25))
axes.add_patch(plt.Rectangle((box.left, box.bottom), box.width(), box.height(),
                             fill=False, edgecolor="#444444", linewidth=0.6, linestyle="--"))

text_box = dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="#333333", linewidth=0.5, alpha=0.9)
for text, (x, y), offset in blocks:
    if offset is None:
        axes.text(x, y, text, ha="center", va="center", fontsize=9, fontweight="bold", bbox=text_box)
    else:
        axes.annotate(text, (x, y), (x + offset[0], y + offset[1]), ha="center", va="center",
                      fontsize=9, fontweight="bold", bbox=text_box,
                      arrowprops=dict(arrowstyle="-", color="#222222", linewidth=0.7))

pin_box = dict(boxstyle="round,pad=0.12", facecolor="#fff6cc", edgecolor="#806000", linewidth=0.5)
for name, (dx, dy) in pin_offsets.items():
    x, y = pins[name]
    axes.plot([x], [y], marker="o", markersize=2.5, color="black")
    axes.annotate(name, (x, y), (x + dx, y + dy), ha="center", va="center", fontsize=8.5,
                  fontstyle="italic", bbox=pin_box,
                  arrowprops=dict(arrowstyle="-", color="#806000", linewidth=0.6))

# scale bar
bar = scale_length(box.width())
bar_x, bar_y = box.right - bar, box.bottom - 0.95 * margin
axes.plot([bar_x, bar_x + bar], [bar_y, bar_y], color="black", linewidth=2.5, solid_capstyle="butt")
axes.text(bar_x - 0.1 * bar, bar_y, f"{bar} um", ha="right", va="center", fontsize=8)

figure.text(0.015, 1.0 - 0.25 / height, f"{cell}   {box.width():.1f} \u00d7 {box.height():.1f} um", ha="left",
            va="center", fontsize=11, fontweight="bold")
handles = [Patch(facecolor=colour, edgecolor=colour, alpha=max(opacity, 0.4), label=name)
           for name, colour, opacity in LAYERS]
# matplotlib fills a legend column by column; this order reads row by row
rows = (len(handles) + 1) // 2
handles = [handle for pair in zip(handles[:rows], handles[rows:] + [None]) for handle in pair if handle]
figure.legend(handles=handles, loc="lower center", ncol=6, fontsize=8, frameon=False,
              bbox_to_anchor=(0.5, 0.0), handlelength=1.4, columnspacing=1.2)

# WRITE
# 1.5 times the page's pixels, on a palette of 256 colours for a small file
buffer = io.BytesIO()
figure.savefig(buffer, format="png", dpi=150, facecolor="white")
image = Image.open(buffer).convert("RGB")
image = image.quantize(256, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE)
image.save(png, optimize=True)
print(f"wrote {png} ({image.width} x {image.height} px, {os.path.getsize(png) // 1024} kB)")
