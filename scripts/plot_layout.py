#!/usr/bin/env python3
"""Writes a PNG of the drawn array for the datasheet."""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sram_array.gds"
PNG = ROOT / "doc" / "plots" / "sram_array_layout.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH = 1500
HEIGHT = 800
CAPTION = ("sram_array layout (16 x 16 bit cells, the replica column and the dummy row), "
           "made by scripts/plot_layout.py from build/layout/sram_array.gds")


def add_caption(path, text):
    """Puts the caption into the PNG as a tEXt chunk after IHDR."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"{path}: not a PNG")
    ihdr_end = 8 + 4 + 4 + 13 + 4
    body = b"tEXt" + b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    path.write_bytes(data[:ihdr_end] + chunk + data[ihdr_end:])


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    add_caption(png, CAPTION)
    print(f"{png}: {png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
