#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# one picture a drawn cell, in the kit's layer colours: width and height in pixels, and whether the cell is turned
# a quarter turn, which lays the 125 um column on its side with the array on the left
cells = {"novrix_bitcell": (360, 520, False), "novrix_sense": (340, 900, False), "novrix_column": (2000, 90, True)}
folder, output = Path(sys.argv[1]), Path(sys.argv[2])
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

images = []
with tempfile.TemporaryDirectory() as scratch:
    for cell, (width, height, turned) in cells.items():
        gds = folder / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"layout plot: {gds} is missing; run make layout")
        if turned:
            layout = db.Layout()
            layout.read(str(gds))
            top = layout.cell(cell)
            if top is None:
                sys.exit(f"layout plot: {gds} has no cell {cell}")
            side = layout.create_cell(f"{cell}_turned")
            side.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
            gds = Path(scratch) / f"{cell}_turned.gds"
            side.write(str(gds))
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(layers))
        view.max_hier()
        view.zoom_fit()
        image = output.with_name(f"{output.stem}_{cell}.png")
        view.save_image(str(image), width, height)
        images.append(image)
print("\n".join(str(image) for image in images))
