"""Render doc/integrator1_layout.png from integrator one's GDS"""

import os
import struct
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "integrator1.gds")
PNG = os.path.join(ROOT, "doc", "integrator1_layout.png")
WIDTH = 600

# Layers drawn, bottom first: GDS layer and fill colour
LAYERS = [
    (31, 0x9ec5e8, "NWell"),
    (1, 0x3c9a3c, "Activ"),
    (5, 0xd03030, "GatPoly"),
    (8, 0x4060c0, "Metal1"),
    (10, 0xa050c0, "Metal2"),
    (30, 0x30a0a0, "Metal3"),
    (50, 0xc08030, "Metal4"),
    (67, 0x808080, "Metal5"),
    (36, 0xe0c040, "MIM"),
    (126, 0x905030, "TopMetal1"),
    (134, 0x606060, "TopMetal2"),
]


def strip_text(path):
    """Drop the text chunks that KLayout writes, keeping the picture alone"""
    with open(path, "rb") as handle:
        data = handle.read()
    kept = [data[:8]]
    index = 8
    while index < len(data):
        length = struct.unpack(">I", data[index:index + 4])[0]
        kind = data[index + 4:index + 8]
        if kind not in (b"tEXt", b"zTXt", b"iTXt"):
            kept.append(data[index:index + 12 + length])
        index += 12 + length
    with open(path, "wb") as handle:
        handle.write(b"".join(kept))


def main():
    if not os.path.exists(GDS):
        sys.exit(f"no layout at {GDS}; run make layout first")
    print(f"reading {GDS}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, False)

    # Draw each layer with a plain fill, half transparent
    view.clear_layers()
    for number, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    box = view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
    strip_text(PNG)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes, {WIDTH} x {height})")


if __name__ == "__main__":
    main()
