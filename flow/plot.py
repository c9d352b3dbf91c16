"""Renders the routed logic to a PNG: flow/plot.py GDS PNG [--size PIXELS].

This script generated docs/layout_logic.png from the stock ORFS asap7 flow's 6_final.gds of
flow/run.sh (results/asap7/pilark_logic/base/6_final.gds under the run folder): the routing
metals M2 to M7 only, one solid colour each (M2 blue, M3 red, M4 green, M5 purple, M6 orange,
M7 black; the power grid's M2 rails and M5/M6 stripes among them). Run it with the Python that
has the klayout module ($PYTHON_EXE); the GDS itself is not kept in the repository.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


# asap7's routing layers in its GDS numbering (the platform's KLayout layer map), and a colour each
ROUTING = [("M2", (20, 0), 0x4f81bd), ("M3", (30, 0), 0xc0504d), ("M4", (40, 0), 0x9bbb59),
           ("M5", (50, 0), 0x8064a2), ("M6", (60, 0), 0xf79646), ("M7", (70, 0), 0x2c2c2c)]


def render(gds: Path, png: Path, size: int) -> None:
    if not gds.is_file():
        raise FileNotFoundError("GDS missing: %s" % gds)
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError("%s has %d top cells, expected one" % (gds, len(tops)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), False)
    # only the routing metals, each one solid colour, lower layers first (drawn under the upper
    # ones); the cells' own layers (M1 and below) would cover the picture in their dense rows
    view.clear_layers()
    found = {(li.layer, li.datatype) for li in layout.layer_infos()}
    shown = 0
    for name, (layer, dtype), colour in ROUTING:
        if (layer, dtype) not in found:
            continue
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@1" % (layer, dtype)
        lp.name = name
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 0
        lp.transparent = False
        view.insert_layer(view.end_layers(), lp)
        shown += 1
    if shown == 0:
        raise RuntimeError("%s holds none of the routing layers %s" % (gds, [r[0] for r in ROUTING]))
    view.active_cellview_index = idx
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), size, size, 0, 0, 0, db.DBox(), False)
    print("plot: %s (%s, %.1f x %.1f um) -> %s" % (
        gds, tops[0].name, tops[0].dbbox().width(), tops[0].dbbox().height(), png), file=sys.stderr)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--size", type=int, default=800, help="width and height in pixels")
    a = ap.parse_args(argv)
    render(a.gds, a.png, a.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
