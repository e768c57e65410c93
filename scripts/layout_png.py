# Picture of a cell's layout for its report, with the kit's layer colours.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -rd gds=CELL.gds -rd cell=CELL -rd png=OUT.png -r scripts/layout_png.py
import os
import sys

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
idx = view.load_layout(gds, True)  # noqa: F821 (given with -rd)
view.load_layer_props(lyp)
layout = view.cellview(idx).layout()
if layout.cell(cell) is None:  # noqa: F821
    print(f"layout_png: error: no cell {cell} in {gds}")  # noqa: F821
    sys.exit(1)
view.select_cell(layout.cell(cell).cell_index(), idx)  # noqa: F821
view.max_hier()
# Only the layers that tell the cell apart; fills, pins and marks off.
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (14, 0), (31, 0), (189, 4)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in keep
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 760, 800)  # noqa: F821
