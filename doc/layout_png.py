#!/usr/bin/env python3
"""Render the drawn core to doc/lna_core_layout.png (a generated picture)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lna_core.gds"
PNG = ROOT / "doc" / "lna_core_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    for path in (GDS, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"missing: {path}")

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # write a small picture
    print(f"rendering {GDS.name} to {PNG.relative_to(ROOT)}")
    view.save_image(str(PNG), 900, 420)


if __name__ == "__main__":
    main()
