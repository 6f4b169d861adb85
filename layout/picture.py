# Picture of a built GDS

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (66, 0), (67, 0), (36, 0), (126, 0)}
CAPTION = (1000, 0)
WIDTH = 1200


def text_chunk(key, value):
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1", "replace")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def add_metadata(png, entries):
    # Insert the text chunks right after IHDR, which is always the first chunk at byte 8
    data = png.read_bytes()
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    png.write_bytes(data[:end] + b"".join(text_chunk(key, value) for key, value in entries.items()) + data[end:])


def main(gds, png):
    gds, png = Path(gds), Path(png)
    if not PROPERTIES.is_file():
        raise SystemExit(f"picture.py: no layer properties at {PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise SystemExit(f"picture.py: cannot read {gds} ({str(error).splitlines()[0]})")
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        tops = [cell for cell in tops if cell.name == gds.stem]
    if len(tops) != 1:
        raise SystemExit(f"picture.py: {gds.name} has no single top cell")
    top = tops[0]
    view.cellview(index).cell = top

    # Write the caption into the loaded copy, above the cell
    box = top.dbbox()
    caption = f"{gds.name} ({top.name}, {box.width():.1f} x {box.height():.1f} um), made by layout/picture.py"
    height = max(box.width(), box.height()) / 60
    text = db.DText(caption, db.DTrans(box.left, box.top + 1.5 * height))
    text.size = height
    top.shapes(layout.layer(*CAPTION)).insert(text)

    # Show the main drawing layers only, flat
    view.load_layer_props(str(PROPERTIES))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    label = lay.LayerPropertiesNode()
    label.source = f"{CAPTION[0]}/{CAPTION[1]}"
    label.frame_color = label.fill_color = 0x000000
    view.insert_layer(view.end_layers(), label)
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", f"{height}")
    view.max_hier()

    # Render at the layout's aspect ratio, the longer side WIDTH pixels
    frame = top.dbbox().enlarged(height, height)
    view.zoom_box(frame)
    aspect = frame.height() / frame.width()
    columns, rows = (WIDTH, max(round(WIDTH * aspect), 200)) if aspect <= 1 else (max(round(WIDTH / aspect), 200), WIDTH)
    view.save_image_with_options(str(png), columns, rows, 0, 1, 0, frame, False)
    add_metadata(png, {"Title": f"Layout of {gds.name}", "Software": "layout/picture.py", "Source": str(gds)})
    print(f"picture.py: {png} ({columns} x {rows} px, {png.stat().st_size / 1024:.0f} kB) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/picture.py GDS PNG")
    main(*sys.argv[1:])
