"""Picture of the routed LMS logic."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/ihp-sg13g2/lms_logic/base/6_final.gds"
PNG = ROOT / "doc/lms_logic.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
WIDTH = 480
COLOURS = 32


def main(gds=GDS, png=PNG):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"picture.py: no routed layout at {gds}, run flow/run.sh first")
    if not PROPERTIES.is_file():
        raise SystemExit(f"picture.py: no layer properties at {PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    top = view.cellview(index).layout().top_cell()

    # Show the transistors and the routing layers, flat
    view.load_layer_props(str(PROPERTIES))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()

    # Render the die, then reduce the colours to keep the file small
    frame = top.dbbox()
    view.zoom_box(frame)
    rows = round(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(str(png), WIDTH, rows, 0, 1, 0, frame, False)
    picture = Image.open(png).convert("RGB").quantize(colors=COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", f"Routed {top.name}, {frame.width():.1f} x {frame.height():.1f} um")
    text.add_text("Source", str(gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds))
    picture.save(png, optimize=True, pnginfo=text)
    print(f"picture.py: {png} ({WIDTH} x {rows} px, {png.stat().st_size / 1024:.0f} kB) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) not in (1, 3):
        raise SystemExit("usage: python3 flow/picture.py [GDS PNG]")
    main(*sys.argv[1:])
