"""Picture of the drawn column for the README: the GDS that `make layout` writes, rendered by
KLayout's Python module with the kit's layer colours, turned a quarter left so that the column
lies along the page with its periphery (amplifier, write driver) on the left.

    $PYTHON_EXE scripts/column_png.py build/layout/column.gds doc/column_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer, datatype): wells, diffusion, poly, contacts, metals 1 to 3, vias
SHOWN = [(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]


def turned(gds, folder):
    """A copy of the GDS whose top cell holds the column turned by 90 degrees."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    holder = layout.create_cell(top.name + "_turned")
    holder.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R270)))
    path = os.path.join(folder, "column_turned.gds")
    layout.write(path, db.SaveLayoutOptions())
    return path


def main(gds, png, width=1400):
    gds = turned(gds, os.path.dirname(os.path.abspath(gds)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    layout = view.cellview(index).layout()
    shown = {layout.find_layer(*pair) for pair in SHOWN} - {None, -1}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.layer_index() in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    top = view.cellview(index).layout().top_cell()
    view.select_cell(top.cell_index(), index)
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {width} x {height} px of {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
