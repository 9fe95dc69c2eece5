#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

# one picture a drawn cell, in the kit's layer colours
cells = {"novrix_bitcell": (360, 520), "novrix_sense": (340, 900)}
folder, output = Path(sys.argv[1]), Path(sys.argv[2])
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

images = []
for cell in cells:
    gds = folder / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"layout plot: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    image = output.with_name(f"{output.stem}_{cell}.png")
    view.save_image(str(image), *cells[cell])
    images.append(image)
print("\n".join(str(image) for image in images))
