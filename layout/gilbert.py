# =============================================================================
# gilbert.py    drawing of gilbert, RF pair and switching quad
# =============================================================================
# Every device is built from one 4-finger unit (20 um, 5 um fingers). The quad
# takes two rows of eight units above a tie bar and the RF pair two rows of six
# below it. Each row has a dummy at both ends, Metal2 tracks over its Activ,
# a vss track and two gate tracks beyond its gate strap. Metal3 straps join
# the rows, and Metal4 takes the RF pair's current to the vss pin.

# -----------------------------------------------------------------------------
# Dimensions in um
# -----------------------------------------------------------------------------

UNIT         = {"w": "20u", "l": "0.13u", "ng": "4"}
DUMMY        = {"w": "10u", "l": "0.13u", "ng": "2"}
UNIT_WIDTH   = 2.34
DUMMY_WIDTH  = 1.32
HEIGHT       = 5.0                   # finger width
PITCH        = 0.51                  # finger pitch of the PCell
STRIP_X      = 0.07                  # first source/drain strip
STRIP_W      = 0.16
GATE_X       = 0.405                 # centre of the first gate finger
GAP          = 0.5                   # Activ to Activ within a row
COLUMN       = UNIT_WIDTH + GAP

# Local row coordinates: Activ from 0 to HEIGHT, gate strap beyond HEIGHT.
TRACKS       = [(3.95, 4.75), (2.70, 3.50), (1.45, 2.25), (0.20, 1.00)]
GATE_POLY    = (5.18, 5.48)
GATE_CONT    = (5.25, 5.41)
GATE_METAL1  = (5.22, 5.44)
GATE_TRACKS  = [(5.80, 6.40), (6.80, 7.40)]
SHIELD       = (5.00, 5.50)          # vss track between gate and Activ tracks
ROW_REACH    = 7.40                  # outer gate track edge
ROW_GAP      = 0.8                   # Activ to Activ between the two rows

TIE          = 1.0                   # ptap bar
TIE_GAP      = 0.6                   # gate track to tie bar
CORNER       = 0.5                   # gap between tie bars at a corner
# Widths for the kit's current density at the largest currents that make
# rules finds (ff_hot_high with the LO held: 1.47 mA in one IF net, 2.94 mA
# in vss), with 40 % or more to spare, and two cuts or more at every junction.
IF_STRAP_W   = 1.3                   # whole IF current into the pin
CS_STRAP_W   = 1.0                   # half an RF device each
SHIELD_W     = 1.0                   # half the vss current each
VERTICAL_W   = 0.8                   # two Via2 cuts on a gate track
PAD          = 0.29                  # Metal1 under a Via1 on a strip
GATE_PAD     = 0.74                  # two Via1 cuts on a gate track
PIN_H        = 0.6

VSS_RISER_W  = 2.0                   # Metal4 over each shield
VSS_BUS_H    = 2.5                   # Metal4 along the bottom edge
VSS_PIN_W    = 2.0

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# x: ring, LO/RF vertical, dummy, units, dummy, vertical, ring.

VERTICAL_L   = (TIE + CORNER + 0.1, TIE + CORNER + 0.1 + VERTICAL_W)
UNIT_X0      = VERTICAL_L[1] + 0.6 + DUMMY_WIDTH + GAP
UNIT_X1      = UNIT_X0 + 7 * COLUMN + UNIT_WIDTH
VERTICAL_R   = (UNIT_X1 + GAP + DUMMY_WIDTH + 0.6, UNIT_X1 + GAP + DUMMY_WIDTH + 0.6 + VERTICAL_W)
WIDTH        = VERTICAL_R[1] + CORNER + 0.1 + TIE
SHIELD_L     = (VERTICAL_L[1] + 0.4, VERTICAL_L[1] + 0.4 + SHIELD_W)
SHIELD_R     = (VERTICAL_R[0] - 0.4 - SHIELD_W, VERTICAL_R[0] - 0.4)

# Gaps between quad columns, where the Metal3 straps run.
STRAPS = {"cs_p": [0, 6], "if_p": [1, 5], "cs_n": [2, 8], "if_n": [3, 7]}

# Unit order of each row, and the nets of every device (gate, drain, source).
QUAD_TOP     = ["q1", "q2", "q3", "q4", "q4", "q3", "q2", "q1"]
QUAD_BOTTOM  = ["q3", "q4", "q1", "q2", "q2", "q1", "q4", "q3"]
RF_TOP       = [None, "rf_p", "rf_n", "rf_p", "rf_n", "rf_p", "rf_n", None]
RF_BOTTOM    = [None, "rf_n", "rf_p", "rf_n", "rf_p", "rf_n", "rf_p", None]
DEVICES = {
    "q1":   ("lo_p", "if_p", "cs_p"),
    "q2":   ("lo_n", "if_n", "cs_p"),
    "q3":   ("lo_p", "if_n", "cs_n"),
    "q4":   ("lo_n", "if_p", "cs_n"),
    "rf_p": ("rf_p", "cs_p", "vss"),
    "rf_n": ("rf_n", "cs_n", "vss"),
}


def strap_x(gap, width):
    centre = UNIT_X0 + gap * COLUMN - GAP / 2
    return centre - width / 2, centre + width / 2


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

class Row:
    """One row of units, its Activ edge at y0, gate side up (sign 1) or down."""

    def __init__(self, core, top, y0, sign, tracks, gates):
        self.core, self.top, self.y0, self.sign = core, top, y0, sign
        self.tracks, self.gates = tracks, gates

    def span(self, y1, y2):
        a, b = self.y0 + self.sign * y1, self.y0 + self.sign * y2
        return min(a, b), max(a, b)

    def rect(self, layer, x1, y1, x2, y2):
        low, high = self.span(y1, y2)
        self.core.rect(self.top, layer, x1, low, x2, high)

    def via(self, bottom, upper, x1, y1, x2, y2):
        low, high = self.span(y1, y2)
        self.core.via(self.top, bottom, upper, x1, low, x2, high)

    def place(self, cell, x):
        self.core.place(self.top, cell, x, self.y0, mirror=self.sign < 0)

    def track(self, net):
        return TRACKS[self.tracks.index(net)]

    def tracks_of(self, net):
        return [span for span, name in zip(TRACKS, self.tracks) if name == net]

    def gate_track(self, net):
        return GATE_TRACKS[self.gates.index(net)]

    # --- gate strap ----------------------------------------------------------

    def strap_gates(self, x, fingers):
        centres = [x + GATE_X + PITCH * k for k in range(fingers)]
        self.rect("GatPoly", centres[0] - 0.15, GATE_POLY[0], centres[-1] + 0.15, GATE_POLY[1])
        for centre in centres:
            self.rect("Cont", centre - 0.08, GATE_CONT[0], centre + 0.08, GATE_CONT[1])
        self.rect("Metal1", centres[0] - 0.13, GATE_METAL1[0], centres[-1] + 0.13, GATE_METAL1[1])

    # --- units ---------------------------------------------------------------

    def unit(self, cell, x, device):
        gate, drain, source = DEVICES[device]
        self.place(cell, x)
        self.strap_gates(x, 4)

        for k in range(5):
            centre = x + STRIP_X + STRIP_W / 2 + PITCH * k
            for y1, y2 in self.tracks_of(drain if k % 2 else source):
                self.via("Metal1", "Metal2", centre - PAD / 2, y1, centre + PAD / 2, y2)

        centre = x + UNIT_WIDTH / 2
        y1, y2 = self.gate_track(gate)
        self.rect("Metal1", centre - GATE_PAD / 2, GATE_METAL1[0], centre + GATE_PAD / 2, y2)
        self.via("Metal1", "Metal2", centre - GATE_PAD / 2, y1, centre + GATE_PAD / 2, y2)

    def dummy(self, cell, x):
        self.place(cell, x)
        self.strap_gates(x, 2)
        self.rect("Metal1", x + STRIP_X, HEIGHT - 0.2, x + DUMMY_WIDTH - STRIP_X, GATE_METAL1[1])
        for k in range(3):
            centre = x + STRIP_X + STRIP_W / 2 + PITCH * k
            for y1, y2 in self.tracks_of("vss"):
                self.via("Metal1", "Metal2", centre - PAD / 2, y1, centre + PAD / 2, y2)

    def draw(self, unit, dummy, order):
        columns = [i for i, device in enumerate(order) if device]
        first, last = columns[0], columns[-1]
        for i in columns:
            self.unit(unit, UNIT_X0 + i * COLUMN, order[i])
        left = UNIT_X0 + first * COLUMN - GAP - DUMMY_WIDTH
        right = UNIT_X0 + last * COLUMN + UNIT_WIDTH + GAP
        self.dummy(dummy, left)
        self.dummy(dummy, right)

        # source and drain tracks
        for (y1, y2), net in zip(TRACKS + [SHIELD], self.tracks + ["vss"]):
            if net == "vss":
                self.rect("Metal2", TIE / 2 - 0.4, y1, WIDTH - TIE / 2 + 0.4, y2)
                for x1 in (TIE / 2 - 0.4, WIDTH - TIE / 2 - 0.4):
                    self.via("Metal1", "Metal2", x1, y1, x1 + 0.8, y2)
            else:
                self.rect("Metal2", strap_x(0, CS_STRAP_W)[0], y1, strap_x(8, CS_STRAP_W)[1], y2)

        # gate tracks
        # Both run the full width, so that each crosses the same straps and
        # the other's vertical.
        for (y1, y2), net in zip(GATE_TRACKS, self.gates):
            vertical = VERTICAL_L if net.endswith("_p") else VERTICAL_R
            self.rect("Metal2", VERTICAL_L[0], y1, VERTICAL_R[1], y2)
            self.via("Metal2", "Metal3", vertical[0], y1, vertical[1], y2)

        # The RF rows' vss tracks go on up to the Metal4 risers.
        upper = "Metal4" if "vss" in self.tracks else "Metal3"
        for x1, x2 in (SHIELD_L, SHIELD_R):
            for y1, y2 in self.tracks_of("vss") + [SHIELD]:
                self.via("Metal2", upper, x1, y1, x2, y2)
        return left, right


# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------

def tie_bar(core, top, x1, y1, x2, y2):
    """A ptap1 bar filling the box."""
    cell = core.device("ptap1", w=f"{round(x2 - x1, 3)}u", l=f"{round(y2 - y1, 3)}u")
    core.place(top, cell, x1, y1)


def tie_ring(core, top, x1, y1, x2, y2, width=TIE, corner=CORNER):
    """Four ptap1 bars around a box, joined in Metal1 across the corners.

    The bars stop short of each other, because abutted bars put contacts
    closer than Cnt.b and a narrow gap breaks pSD.b.
    """
    tie_bar(core, top, x1, y1, x1 + width, y2)
    tie_bar(core, top, x2 - width, y1, x2, y2)
    tie_bar(core, top, x1 + width + corner, y1, x2 - width - corner, y1 + width)
    tie_bar(core, top, x1 + width + corner, y2 - width, x2 - width - corner, y2)
    for y in (y1 + 0.2, y2 - width + 0.2):
        core.rect(top, "Metal1", x1 + 0.5, y, x1 + width + corner + 0.5, y + width - 0.4)
        core.rect(top, "Metal1", x2 - width - corner - 0.5, y, x2 - 0.5, y + width - 0.4)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def draw(core, top):
    unit = core.device("nmos", **UNIT)
    dummy = core.device("nmos", **DUMMY)

    # vertical stack, bottom up
    rf_low = TIE + TIE_GAP + ROW_REACH
    rf_high = rf_low + ROW_GAP
    middle = rf_high + ROW_REACH + TIE_GAP
    quad_low = middle + TIE + TIE_GAP + ROW_REACH
    quad_high = quad_low + ROW_GAP
    height = quad_high + ROW_REACH + TIE_GAP + TIE

    rows = {
        "quad_top":    Row(core, top, quad_high, 1, ["cs_p", "if_p", "if_n", "cs_n"], ["lo_p", "lo_n"]),
        "quad_bottom": Row(core, top, quad_low, -1, ["cs_n", "if_n", "if_p", "cs_p"], ["lo_n", "lo_p"]),
        "rf_top":      Row(core, top, rf_high, 1, ["cs_p", "cs_n", "vss", "vss"], ["rf_p", "rf_n"]),
        "rf_bottom":   Row(core, top, rf_low, -1, ["cs_n", "cs_p", "vss", "vss"], ["rf_n", "rf_p"]),
    }
    orders = {"quad_top": QUAD_TOP, "quad_bottom": QUAD_BOTTOM, "rf_top": RF_TOP, "rf_bottom": RF_BOTTOM}
    ends = {name: row.draw(unit, dummy, orders[name]) for name, row in rows.items()}

    # substrate ties
    tie_ring(core, top, 0, 0, WIDTH, height)
    tie_bar(core, top, TIE + CORNER, middle, WIDTH - TIE - CORNER, middle + TIE)
    for x1, x2 in ((0.5, TIE + CORNER + 0.5), (WIDTH - TIE - CORNER - 0.5, WIDTH - 0.5)):
        core.rect(top, "Metal1", x1, middle + 0.2, x2, middle + TIE - 0.2)

    # The horizontal bars carry Metal2 as well. The middle one screens the
    # outer LO track of the quad from the outer RF track, and the others give
    # the other two outer tracks the same neighbour.
    for y in (0, middle, height - TIE):
        core.via(top, "Metal1", "Metal2", TIE + CORNER + 0.1, y + 0.2, WIDTH - TIE - CORNER - 0.1, y + TIE - 0.2)

    # quad dummies to the ring, across the Activ middle
    for name in ("quad_top", "quad_bottom"):
        row = rows[name]
        left, right = ends[name]
        row.rect("Metal1", TIE / 2, HEIGHT / 2 - 0.4, left + STRIP_X + STRIP_W, HEIGHT / 2 + 0.4)
        row.rect("Metal1", right + DUMMY_WIDTH - STRIP_X - STRIP_W, HEIGHT / 2 - 0.4, WIDTH - TIE / 2, HEIGHT / 2 + 0.4)

    # Metal3 straps between the rows
    quad_top, quad_bottom = rows["quad_top"], rows["quad_bottom"]
    rf_top, rf_bottom = rows["rf_top"], rows["rf_bottom"]
    if_low = min(quad_bottom.span(*quad_bottom.track(net))[0] for net in ("if_p", "if_n"))
    cs_high = max(quad_top.span(*quad_top.track(net))[1] for net in ("cs_p", "cs_n"))
    cs_low = min(rf_bottom.span(*rf_bottom.track(net))[0] for net in ("cs_p", "cs_n"))
    for net, gaps in STRAPS.items():
        for gap in gaps:
            x1, x2 = strap_x(gap, IF_STRAP_W if net.startswith("if") else CS_STRAP_W)
            if net.startswith("if"):
                core.rect(top, "Metal3", x1, if_low, x2, height)
                joined = (quad_top, quad_bottom)
            else:
                core.rect(top, "Metal3", x1, cs_low, x2, cs_high)
                joined = (quad_top, quad_bottom, rf_top, rf_bottom)
            for row in joined:
                y1, y2 = row.track(net)
                row.via("Metal2", "Metal3", x1, y1, x2, y2)

    # LO and RF verticals, each reaching the outer gate track of its section
    lo_low = quad_bottom.span(*GATE_TRACKS[1])[0]
    rf_top_edge = rf_top.span(*GATE_TRACKS[1])[1]
    for x1, x2 in (VERTICAL_L, VERTICAL_R):
        core.rect(top, "Metal3", x1, lo_low, x2, height)
        core.rect(top, "Metal3", x1, 0, x2, rf_top_edge)

    # vss shields between the verticals and the straps
    for x1, x2 in (SHIELD_L, SHIELD_R):
        core.rect(top, "Metal3", x1, 0, x2, height)

    # vss risers over the shields and the bus joining them
    riser_top = rf_top.span(*SHIELD)[1]
    risers = []
    for x1, x2 in (SHIELD_L, SHIELD_R):
        centre = (x1 + x2) / 2
        left, right = centre - VSS_RISER_W / 2, centre + VSS_RISER_W / 2
        core.rect(top, "Metal4", left, 0, right, riser_top)
        core.via(top, "Metal3", "Metal4", x1, TIE_GAP / 2, x2, VSS_BUS_H)
        risers.append((left, right))
    core.rect(top, "Metal4", risers[0][0], 0, risers[1][1], VSS_BUS_H)

    # ports
    if_p = strap_x(STRAPS["if_p"][0], IF_STRAP_W)
    if_n = strap_x(STRAPS["if_n"][-1], IF_STRAP_W)
    core.pin(top, "Metal3", "lo_p", VERTICAL_L[0], height - PIN_H, VERTICAL_L[1], height)
    core.pin(top, "Metal3", "lo_n", VERTICAL_R[0], height - PIN_H, VERTICAL_R[1], height)
    core.pin(top, "Metal3", "if_p", if_p[0], height - PIN_H, if_p[1], height)
    core.pin(top, "Metal3", "if_n", if_n[0], height - PIN_H, if_n[1], height)
    core.pin(top, "Metal3", "rf_p", VERTICAL_L[0], 0, VERTICAL_L[1], PIN_H)
    core.pin(top, "Metal3", "rf_n", VERTICAL_R[0], 0, VERTICAL_R[1], PIN_H)
    core.pin(top, "Metal4", "vss", WIDTH / 2 - VSS_PIN_W / 2, 0, WIDTH / 2 + VSS_PIN_W / 2, VSS_BUS_H)
