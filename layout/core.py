# =============================================================================
# core.py    drawn core of nevrflx with the kit's PCells
# =============================================================================
# Run inside KLayout, since the kit's PCell library needs the application:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/core.py -rd out=build/gds [-rd cells=lna_core,bias]
# Every cell is written to OUT/CELL.gds with its PCells made static.

import os
import sys

import pya

DBU = 0.001

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Core:
    """One layout holding the drawn cells, with drawing primitives in um."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    # --- shapes and instances --------------------------------------------

    def rect(self, cell, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.layer(name)).insert(box)
        return box

    def device(self, kind, **params):
        """A kit PCell variant, parameters as the kit's strings ('4u')."""
        cell = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        return cell

    def place(self, parent, child, x, y, mirror=False, rotation=0):
        """Place child with its origin at (x, y); mirror flips it about x."""
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        parent.insert(pya.DCellInstArray(child.cell_index(), trans))
        return child.dbbox().transformed(trans)

    def via(self, cell, bottom, top, x1, y1, x2, y2):
        """Vias from metal bottom up to metal top, filling the box."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.rect(cell, METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(cell, level, x1, y1, x2, y2)

    def cuts(self, cell, level, x1, y1, x2, y2):
        """Array of cuts between METALS[level] and the metal above."""
        if level < 4:
            name, size, space, margin = f"Via{level + 1}", 0.19, 0.22, 0.06
        else:
            name, size, space, margin = "TopVia1", 0.42, 0.42, 0.42
        columns, rows = self.count(x1, y1, x2, y2, size, space, margin)

        # Arrays larger than 3 x 3 need the wider space of V1.b1 to V4.b1
        if level < 4 and columns > 3 and rows > 3:
            space = 0.29
            columns, rows = self.count(x1, y1, x2, y2, size, space, margin)
        pitch = size + space
        x0 = (x1 + x2 - columns * pitch + space) / 2
        y0 = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(cell, name, x0 + i * pitch, y0 + j * pitch,
                          x0 + i * pitch + size, y0 + j * pitch + size)

    @staticmethod
    def count(x1, y1, x2, y2, size, space, margin):
        pitch = size + space
        return (max(1, int((x2 - x1 - 2 * margin + space) // pitch)),
                max(1, int((y2 - y1 - 2 * margin + space) // pitch)))

    def pin(self, cell, metal, name, x1, y1, x2, y2):
        """A port: drawn metal, pin shape and text, in the top cell."""
        self.rect(cell, metal, x1, y1, x2, y2)
        box = pya.DBox(x1, y1, x2, y2)
        cell.shapes(self.layer(metal, PIN)).insert(box)
        cell.shapes(self.layer(metal, TEXT)).insert(pya.DText(name, pya.DTrans(box.center())))

    # --- output ------------------------------------------------------------

    def write(self, folder, name):
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, f"{name}.gds"))


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lna_core  # noqa: E402
import gilbert  # noqa: E402
import bias  # noqa: E402

DRAWERS = {"lna_core": lna_core.draw, "gilbert": gilbert.draw, "bias": bias.draw}


def main():
    folder = globals().get("out") or "build/gds"
    names = (globals().get("cells") or ",".join(DRAWERS)).split(",")
    for name in names:
        core = Core()
        top = core.layout.create_cell(name)
        DRAWERS[name](core, top)
        core.write(folder, name)
        print(f"core.py: {folder}/{name}.gds")


main()
