"""Draws doc/plots/layout_array.png, the datasheet's picture of the drawn array, from the GDS that make layout writes."""

import os
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

here = Path(__file__).resolve().parent
gds = os.environ.get("BRAMP_ARRAY_GDS", "build/layout/bramp_array.gds")
if not Path(gds).is_file():
    sys.exit(f"layout.py: no {gds}; run make layout first")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()


def shapes(number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()] for polygon in region.each()]


def labels(number):
    index = layout.find_layer(number, 25)
    found = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    return found


shown = [((1, 0), "#3a9d23", "diffusion"), ((5, 0), "#d62728", "poly"), ((10, 0), "#1f77b4", "Metal2"),
         ((30, 0), "#9467bd", "Metal3"), ((50, 0), "#ff7f0e", "Metal4")]
figure, axes = plt.subplots(figsize=(8.6, 6.0))
for (number, datatype), colour, _name in shown:
    axes.add_collection(PolyCollection(shapes(number, datatype), facecolors=colour, edgecolors="none",
                                       alpha=0.55, rasterized=True))

# regions, from the drawn straps and devices
box = top.dbbox()
straps = []
for polygon in shapes(30):
    xs = [x for x, _ in polygon]
    ys = [y for _, y in polygon]
    if max(ys) - min(ys) > 0.9 * box.height():
        straps.append((min(xs), max(xs)))
channel = [s for s in straps if s[1] - s[0] < 0.5]
wide = sorted(s for s in straps if s[1] - s[0] >= 0.5)
channel_left, channel_right = min(a for a, _ in channel), max(b for _, b in channel)
named = {}
for name, x, _y in labels(30):
    named[name] = x
units = [inst.dbbox() for inst in top.each_inst()]
grid_left = min(unit.left for unit in units)
grid_right = max(unit.right for unit in units if unit.right < channel_left)
axes.text(0.5 * (grid_left + grid_right), box.bottom - 6, "source grid, 8 x 33 units in a ring of dummy units",
          ha="center", va="top", fontsize=8)
axes.annotate("channel", (0.5 * (channel_left + channel_right), box.bottom), (channel_left - 4, box.bottom - 18),
              ha="right", va="center", fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.6})
axes.annotate("tail regions:\ncascodes and switches", (0.5 * (channel_right + named["out"]), box.bottom + 60),
              (box.right + 6, box.bottom + 60), va="center", fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.6})
axes.add_patch(Rectangle((grid_left - 1, box.bottom), grid_right - grid_left + 2, box.height(),
                         fill=False, ls="--", lw=0.8, ec="black"))
for name, align in (("vbp", "center"), ("vcp", "center"), ("out", "right"), ("dump", "left")):
    axes.annotate(name, (named[name], box.top), (named[name], box.top + 14), ha=align, fontsize=8,
                  arrowprops={"arrowstyle": "-", "lw": 0.6})
mesh = [a for a, b in wide if b - a > 3]
axes.annotate("avdd straps over the grid (Metal3)", (0.5 * (mesh[0] + mesh[1]) + 3, box.top),
              (0.5 * (mesh[0] + mesh[1]) + 3, box.top + 14), fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.6})
axes.annotate("avdd", (box.left + 1, box.top - 20), (box.left - 22, box.top - 20), fontsize=8, va="center",
              ha="right", arrowprops={"arrowstyle": "-", "lw": 0.6})
axes.annotate("avdd", (box.right - 2, box.top - 20), (box.right + 22, box.top - 20), fontsize=8, va="center",
              ha="left", arrowprops={"arrowstyle": "-", "lw": 0.6})
for y, where in ((box.top - 2, "top"), (box.bottom + 2, "bottom")):
    axes.annotate(f"avdd pin, {where} bus (Metal4)", (box.right - 60, y), (box.right + 6, y + (10 if where == "top" else -10)),
                  fontsize=8, va="center", arrowprops={"arrowstyle": "-", "lw": 0.6})

# scale bar
bar_x, bar_y = box.left, box.bottom - 30
axes.plot([bar_x, bar_x + 50], [bar_y, bar_y], color="black", lw=2.5)
axes.text(bar_x + 25, bar_y - 3, "50 µm", ha="center", va="top", fontsize=8)

axes.legend(handles=[Patch(color=colour, alpha=0.55, label=name) for _layer, colour, name in shown],
            loc="upper left", bbox_to_anchor=(1.0, 0.75), fontsize=8, frameon=False)
axes.set_xlim(box.left - 60, box.right + 110)
axes.set_ylim(box.bottom - 40, box.top + 24)
axes.set_aspect("equal")
axes.axis("off")
axes.set_title(f"bramp_array as drawn, {box.width():.1f} µm by {box.height():.1f} µm (Metal1, contacts and fill not shown)",
               fontsize=9)
figure.tight_layout()
figure.savefig(here / "layout_array.png", dpi=110, bbox_inches="tight")
