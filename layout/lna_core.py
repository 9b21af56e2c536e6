# =============================================================================
# lna_core.py    drawing of lna_core, both cascode halves
# =============================================================================

# -----------------------------------------------------------------------------
# Dimensions in um
# -----------------------------------------------------------------------------

FINGERS      = 120                   # per row
UNIT_W       = f"{5 * FINGERS}u"
PITCH        = 0.51                  # finger pitch of the PCell
STRIP_X      = 0.07                  # first source/drain strip
STRIP_W      = 0.16
FINGER_X     = 0.405                 # first poly finger centre
HEIGHT       = 5.0                   # finger width
WIDTH        = PITCH * FINGERS + 0.30

TIE          = 0.6                   # ptap bar
GATE_GAP     = 1.6                   # Activ to tie on the gate strap side
PLAIN_GAP    = 0.8                   # Activ to tie elsewhere
DEVICE_X     = TIE / 2 + PLAIN_GAP   # inner Activ edge of the n half

STRAP_LOW    = (0.15, 2.35)          # source strap, from the Activ edge
STRAP_HIGH   = (2.65, 4.85)          # drain strap
GATE_POLY    = (-0.60, -0.16)
GATE_CONT    = (-0.46, -0.30)
GATE_METAL1  = (-0.62, -0.25)
GATE_METAL2  = (-1.50, -0.25)

COLUMN_W     = 1.0
COLUMN_PITCH = 2.55
COLUMNS      = 24
BUS_H        = 3.0
BUS_GAP      = 0.5
IN_BUS_W     = 2.0


# -----------------------------------------------------------------------------
# Mirrored drawing
# -----------------------------------------------------------------------------

class Half:
    """Shapes of one half, given in n-half coordinates and mirrored by sign."""

    def __init__(self, core, top, sign):
        self.core, self.top, self.sign = core, top, sign

    def box(self, x1, x2):
        a, b = self.sign * x1, self.sign * x2
        return min(a, b), max(a, b)

    def rect(self, layer, x1, y1, x2, y2):
        a, b = self.box(x1, x2)
        self.core.rect(self.top, layer, a, y1, b, y2)

    def via(self, bottom, top, x1, y1, x2, y2):
        a, b = self.box(x1, x2)
        self.core.via(self.top, bottom, top, a, min(y1, y2), b, max(y1, y2))

    def device(self, cell, x, y):
        if self.sign > 0:
            self.core.place(self.top, cell, x, y)
        else:
            self.core.place(self.top, cell, -x, y, mirror=True, rotation=180)

    def pin(self, layer, name, x1, y1, x2, y2):
        a, b = self.box(x1, x2)
        self.core.pin(self.top, layer, name, a, y1, b, y2)


# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------

def tie_bar(core, cell, x1, y1, x2, y2, horizontal):
    """A ptap bar: Activ in pSD with a row of contacts under Metal1."""
    core.rect(cell, "Activ", x1, y1, x2, y2)
    core.rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    size, pitch, margin, inset = 0.16, 0.36, 0.22, 0.10
    if horizontal:
        core.rect(cell, "Metal1", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        count = int((x2 - x1 - 2 * margin - size) // pitch) + 1
        x0 = (x1 + x2 - (count - 1) * pitch - size) / 2
        y0 = (y1 + y2 - size) / 2
        for i in range(count):
            core.rect(cell, "Cont", x0 + i * pitch, y0, x0 + i * pitch + size, y0 + size)
    else:
        core.rect(cell, "Metal1", x1 + inset, y1 - inset, x2 - inset, y2 + inset)
        count = int((y2 - y1 - 2 * margin - size) // pitch) + 1
        y0 = (y1 + y2 - (count - 1) * pitch - size) / 2
        x0 = (x1 + x2 - size) / 2
        for i in range(count):
            core.rect(cell, "Cont", x0, y0 + i * pitch, x0 + size, y0 + i * pitch + size)


def tie_mesh(core, cell, xs, ys, width):
    """Ties on every line of a grid: full horizontal bars, vertical bars between."""
    left, right = xs[0] - width / 2, xs[-1] + width / 2
    for y in ys:
        tie_bar(core, cell, left, y - width / 2, right, y + width / 2, True)
    for x in xs:
        for low, high in zip(ys, ys[1:]):
            tie_bar(core, cell, x - width / 2, low + width / 2,
                    x + width / 2, high - width / 2, False)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def gate_strap(half, x, base, above):
    """Poly strap on the finger ends, contacted at every finger."""
    def span(pair):
        if above:
            return base + HEIGHT - pair[1], base + HEIGHT - pair[0]
        return base + pair[0], base + pair[1]

    low, high = span(GATE_POLY)
    half.rect("GatPoly", x + 0.2, low, x + WIDTH - 0.2, high)
    low, high = span(GATE_CONT)
    for i in range(FINGERS):
        centre = x + FINGER_X + i * PITCH
        half.rect("Cont", centre - 0.08, low, centre + 0.08, high)
    low, high = span(GATE_METAL1)
    half.via("Metal1", "Metal2", x + 0.2, low, x + WIDTH - 0.2, high)
    return span(GATE_METAL2)


def straps(half, x, base):
    """Source strap on the even strips, drain strap on the odd ones."""
    bands = {}
    for name, (low, high), parity in (("source", STRAP_LOW, 0), ("drain", STRAP_HIGH, 1)):
        low, high = base + low, base + high
        half.rect("Metal2", x, low, x + WIDTH, high)
        for i in range(parity, FINGERS + 1, 2):
            centre = x + STRIP_X + STRIP_W / 2 + i * PITCH
            half.via("Metal1", "Metal2", centre - 0.105, low, centre + 0.105, high)
        bands[name] = (low, high)
    return bands


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def draw(core, top):
    unit = core.device("nmos", w=UNIT_W, l="0.13u", ng=str(FINGERS))

    # The n half lies at x > 0 and the p half is its mirror image. Each half
    # stacks xm_cs in two rows under xm_cas in one, so the mid node runs up
    # through Metal3 columns that alternate with the deg and out columns.
    row = TIE + GATE_GAP + HEIGHT + PLAIN_GAP
    ties = [0.0, row, 2 * row, 3 * row]
    cs_a = TIE / 2 + GATE_GAP
    cs_b = cs_a + row
    cas = 2 * row + TIE / 2 + PLAIN_GAP
    outer = DEVICE_X + WIDTH + PLAIN_GAP + TIE / 2

    tie_mesh(core, top, [-outer, 0.0, outer], ties, TIE)

    deg_bus = (-TIE / 2 - BUS_GAP - BUS_H, -TIE / 2 - BUS_GAP)
    out_bus = (ties[-1] + TIE / 2 + BUS_GAP, ties[-1] + TIE / 2 + BUS_GAP + BUS_H)
    in_bus = (outer + TIE / 2 + BUS_GAP, outer + TIE / 2 + BUS_GAP + IN_BUS_W)

    for sign, suffix in ((1, "n"), (-1, "p")):
        half = Half(core, top, sign)
        x = DEVICE_X

        for base in (cs_a, cs_b, cas):
            half.device(unit, x, base)

        # gates
        gates = [gate_strap(half, x, base, False) for base in (cs_a, cs_b)]
        for low, high in gates:
            half.rect("Metal2", x + 0.2, low, in_bus[1], high)
        half.rect("Metal2", in_bus[0], gates[0][0], in_bus[1], gates[1][1])
        half.pin("Metal2", f"in_{suffix}", in_bus[0], gates[0][0], in_bus[1], gates[1][1])

        low, high = gate_strap(half, x, cas, True)
        half.rect("Metal2", 0.0, low, x + WIDTH - 0.2, high)
        cas_bar = (low, high)

        # source and drain
        row_a, row_b, row_cas = (straps(half, x, base) for base in (cs_a, cs_b, cas))

        for i in range(COLUMNS):
            left = x + 0.5 + i * COLUMN_PITCH
            right = left + COLUMN_W
            if i % 2:
                low, high = row_a["drain"][0], row_cas["source"][1]
                half.rect("Metal3", left, low, right, high)
                for band in (row_a["drain"], row_b["drain"], row_cas["source"]):
                    half.via("Metal2", "Metal3", left, band[0], right, band[1])
            else:
                half.rect("Metal3", left, deg_bus[0], right, row_b["source"][1])
                for band in (row_a["source"], row_b["source"]):
                    half.via("Metal2", "Metal3", left, band[0], right, band[1])
                half.rect("Metal3", left, row_cas["drain"][0], right, out_bus[1])
                low, high = row_cas["drain"]
                half.via("Metal2", "Metal3", left, low, right, high)

        # buses
        half.pin("Metal3", f"deg_{suffix}", x, deg_bus[0], x + WIDTH, deg_bus[1])
        half.pin("Metal3", f"out_{suffix}", x, out_bus[0], x + WIDTH, out_bus[1])

    core.pin(top, "Metal2", "cas", -1.0, cas_bar[0], 1.0, cas_bar[1])
    core.pin(top, "Metal1", "vss", -0.2, ties[1] + 1.0, 0.2, ties[2] - 1.0)
