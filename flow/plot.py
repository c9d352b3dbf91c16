"""Renders the routed logic to a PNG: flow/plot.py GDS PNG [--size PIXELS].

This script generated docs/layout_logic.png from the stock ORFS asap7 flow's 6_final.gds of
flow/run.sh (results/asap7/pilark_logic/base/6_final.gds under the run folder), with the
platform's KLayout layer colours ($FLOW_HOME/platforms/asap7/KLayout/asap7.lyp). Run it with the
flow's Python, which has the klayout module ($PYTHON_EXE); the GDS itself is not kept in the
repository.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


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
    idx = view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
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
