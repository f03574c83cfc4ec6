"""A PNG of the three drawn blocks side by side, from their GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ("xo_bias", "xo_core", "xo_amp_reg")
GAP_UM = 10.0


def main(folder, output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hooxal_drawn")
    x = 0.0
    for block in BLOCKS:
        path = Path(folder) / f"{block}.gds"
        if not path.is_file():
            raise SystemExit(f"plot: {path} does not exist")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(block)
        if cell is None:
            raise SystemExit(f"plot: {path} has no cell {block}")
        target = layout.create_cell(block)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    view = lay.LayoutView()
    view.load_layout_from = None
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 900, 420)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS_FOLDER OUTPUT")
    main(sys.argv[1], sys.argv[2])
