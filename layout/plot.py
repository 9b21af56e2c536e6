# =============================================================================
# plot.py    picture of the drawn cells side by side
# =============================================================================
# Run inside KLayout for its layout view:
#   klayout -zz -r layout/plot.py -rd out=PNG -rd cells="A.gds B.gds"

import os

import pya

SPACE_UM = 10.0
WIDTH_PX = 1600
HEIGHT_PX = 700


def combined(paths):
    """One layout holding each file's top cell, left to right."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        source = pya.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE_UM
    return layout


def main():
    paths = cells.split()  # noqa: F821, set by -rd
    for path in paths:
        if not os.path.exists(path):
            raise RuntimeError(f"{path} does not exist")
    view = pya.LayoutView()
    view.show_layout(combined(paths), False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH_PX, HEIGHT_PX)  # noqa: F821, set by -rd
    print(f"plot.py: {out}")  # noqa: F821


main()
