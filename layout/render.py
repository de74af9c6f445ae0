"""Render the built layout of the pi (build/layout/pi.gds, from make layout) to a PNG with the
kit's KLayout layer colours, every level of the hierarchy shown.

Run with the Python that has the klayout module (tools notes: $PYTHON_EXE):
    $PYTHON_EXE layout/render.py build/layout/pi.gds docs/pi_layout.png
It prints the top cell's size and area in um, as drawn in the GDS.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000  # image width; the height follows the cell's aspect ratio


def cell_size_um(gds: Path) -> tuple[float, float]:
    """Width and height in um of the GDS's top cell bounding box."""
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def render(gds: Path, png: Path, lyp: Path) -> tuple[float, float]:
    """Write png from gds with the layer properties of lyp; return the cell's width and height (um)."""
    if not gds.is_file():
        raise FileNotFoundError(f"no {gds}: run make layout first")
    if not lyp.is_file():
        raise FileNotFoundError(f"no layer properties {lyp}")
    width, height = cell_size_um(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    height_px = max(1, round(WIDTH_PX * height / width))
    view.save_image(str(png), WIDTH_PX, height_px)
    return width, height


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: render.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    width, height = render(Path(argv[1]), Path(argv[2]), lyp)
    print(f"pi layout: {width:.1f} x {height:.1f} um, {width * height:.0f} um2 -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
