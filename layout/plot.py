import os
import sys

import klayout.db as db
import klayout.lay as lay

gap_um = 5.0


def side_by_side(paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_cells")
    x = 0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(gap_um / layout.dbu)
    return layout


def main():
    output, *paths = sys.argv[1:]
    layout = side_by_side(paths)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 420)


main()
