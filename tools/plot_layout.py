#!/usr/bin/env python3
"""Render build/gds/dac_array.gds to doc/dac_array_layout.png with KLayout (run under $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "dac_array.gds"
IMAGE = ROOT / "doc" / "dac_array_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS = 800


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing: run tools/draw_dac_array.py first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(IMAGE), PIXELS, PIXELS)
    print(f"wrote {IMAGE}, {IMAGE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
