# =============================================================================
# bias.py    drawing of bias, mirror row and replicas
# =============================================================================

import math

# -----------------------------------------------------------------------------
# Dimensions in um
# -----------------------------------------------------------------------------

STRIP_SHIFT  = 0.38          # strip pitch is l plus this
VIA_W        = 0.30          # Metal1 widened for a Via1 on a strip
CONT         = 0.16
CONT_PITCH   = 0.34
STRAP_GAP    = 0.18          # Activ to gate strap poly
STRAP_H      = 0.30
BAR_LOW      = 0.20          # Activ to gate strap Metal1
BAR_H        = 0.29
WIRE         = 0.30          # Metal3 columns
TRACK        = 0.40          # Metal2 tracks
MIN_AREA     = 0.16          # Metal2 and Metal3 take 0.144 um2

PMOS_Y       = 21.0          # mirror row Activ
NTAP_Y       = 26.0
NWELL        = (-0.5, 20.5, 120.3, 27.5)
BACKBONE_Y   = -2.2          # ptap under the NMOS row
UPPER_TIE_Y  = 16.0          # ptap over it
BOTTOM_Y     = -53.0         # ptap under the capacitors
LEFT_X       = -3.0
PGATE_TRACK  = 12.0
SENSE_TRACK  = 13.0
JOG_Y        = [-9.0, -10.0, -11.0, -12.0, -13.0]
CAP_X        = [0.0, 33.0, 66.0, 99.0, 132.0]
CAP_Y        = -49.0
CAP_SIZE     = 30.0

# Metal3 columns from each mirror output down to its NMOS
COLUMNS      = {"buf": 5.79, "mix": 21.66, "lo": 36.16, "core_a": 43.03,
                "core_b": 60.0, "lna": 97.68, "cas": 104.41}
REPLICAS     = ["buf", "mix", "lo", "lna", "cas"]
PORTS        = {"buf": "vb_buf", "mix": "vb_mix", "lo": "vlo_cm", "lna": "vb_lna", "cas": "vcas"}


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

def grid(value):
    """Round up to the 5 nm drawing grid."""
    return math.ceil(round(value / 0.005, 6)) * 0.005


class Mos:
    """A placed MOS PCell and the coordinates of its strips and gates."""

    def __init__(self, core, top, kind, x, y, w, l, ng):
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.height = w / ng
        self.pitch = l + STRIP_SHIFT
        self.width = 0.30 + ng * self.pitch
        cell = core.device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        box = core.place(top, cell, x, y)
        assert abs(box.right - box.left - self.width) < 0.7, (kind, box)
        self.top = y + self.height

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k):
        left = self.x + 0.34 + k * self.pitch
        return left, left + self.l

    def strips(self, parity):
        return [self.strip(k) for k in range(self.ng + 1) if k % 2 == parity]


def gate_strap(core, top, mos, left=None, right=None):
    """Poly bar over the gate ends, contacted to a Metal1 bar; returns its y."""
    x1, x2 = mos.gate(0)[0], mos.gate(mos.ng - 1)[1]
    centre = (x1 + x2) / 2
    x1, x2 = min(x1, centre - 0.2), max(x2, centre + 0.2)
    y1 = mos.top + STRAP_GAP
    core.rect(top, "GatPoly", x1, y1, x2, y1 + STRAP_H)
    count = max(1, int((x2 - x1 - 0.14 + CONT_PITCH - CONT) // CONT_PITCH))
    start = (x1 + x2 - count * CONT_PITCH + CONT_PITCH - CONT) / 2
    for i in range(count):
        cx = start + i * CONT_PITCH
        core.rect(top, "Cont", cx, y1 + 0.07, cx + CONT, y1 + 0.07 + CONT)
    bar = (mos.top + BAR_LOW, mos.top + BAR_LOW + BAR_H)
    left = x1 if left is None else min(left, x1)
    right = x2 if right is None else max(right, x2)
    core.rect(top, "Metal1", left, bar[0], right, bar[1])
    return bar


def bus(core, top, xs, y1, y2, left=None, right=None):
    """Via1 on each strip at xs and a Metal2 bar joining them."""
    for x in xs:
        core.via(top, "Metal1", "Metal2", x - VIA_W / 2, y1, x + VIA_W / 2, y2)
    left = min(xs) - VIA_W / 2 if left is None else left
    right = max(xs) + VIA_W / 2 if right is None else right
    spare = grid((MIN_AREA / (y2 - y1) - (right - left)) / 2)
    if spare > 0:
        left, right = left - spare, right + spare
    core.rect(top, "Metal2", left, y1, right, y2)


def column(core, top, x, y1, y2, metal="Metal3"):
    core.rect(top, metal, x - WIRE / 2, min(y1, y2), x + WIRE / 2, max(y1, y2))


def drop(core, top, x, y1, y2, bottom="Metal2", upper="Metal3"):
    """A via stack WIRE wide at x between y1 and y2."""
    core.via(top, bottom, upper, x - WIRE / 2, y1, x + WIRE / 2, y2)

    # Short stacks are widened to the minimum metal area
    half = grid(max(WIRE, MIN_AREA / (y2 - y1)) / 2)
    if half > WIRE / 2:
        metals = ["Metal1", "Metal2", "Metal3"]
        for metal in metals[metals.index(bottom):metals.index(upper) + 1]:
            core.rect(top, metal, x - half, y1, x + half, y2)


def tap_strip(core, top, kind, x, y, length):
    """ptap1 or ntap1 bar one um high, strapped to Metal2 along its length."""
    core.place(top, core.device(kind, w=f"{length:g}u", l="1u"), x, y)
    core.via(top, "Metal1", "Metal2", x + 0.1, y + 0.17, x + length - 0.1, y + 0.83)


def nmos_buses(mos):
    """Source and drain bus heights of an NMOS, from its Activ bottom."""
    height = min(1.2, 0.3 * mos.height)
    source = (mos.y + 0.05, mos.y + 0.05 + height)
    drain = (mos.top - 0.05 - height, mos.top - 0.05)
    return source, drain


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def draw(core, top):
    pmos_rows(core, top)
    nmos_rows(core, top)
    passives(core, top)


def pmos_rows(core, top):
    y = PMOS_Y
    row = [("dummy", 2), ("buf", 6), ("mix", 15), ("lo", 4), ("core_a", 8),
           ("core_b", 8), ("lna", 25), ("cas", 4), ("dummy", 2)]

    # Mirror row, 4u x 1u units
    devices = []
    x = 0.0
    for name, units in row:
        mos = Mos(core, top, "pmos", x, y, 4.0 * units, 1.0, units)
        devices.append((name, mos))
        x += mos.width + 0.4
    source = (y + 0.2, y + 1.4)
    drain = (y + 2.6, y + 3.8)
    mirror = [mos for name, mos in devices if name != "dummy"]
    pgate_bar = None
    for name, mos in devices:

        # Gate, source and drain of a dummy all go to vdd, so LVS drops it
        if name == "dummy":
            bus(core, top, mos.strips(0) + mos.strips(1), *source)
            bar = gate_strap(core, top, mos)
            centre = mos.strip(1)
            core.rect(top, "Metal1", centre - 0.15, mos.top - 0.1, centre + 0.15, NTAP_Y + 0.5)
            continue
        bus(core, top, mos.strips(0), *source)
        xs = mos.strips(1) + [COLUMNS[name]]
        bus(core, top, mos.strips(1), *drain, left=min(xs) - VIA_W / 2, right=max(xs) + VIA_W / 2)
        pgate_bar = gate_strap(core, top, mos, mirror[0].gate(0)[0], mirror[-1].gate(mirror[-1].ng - 1)[1])

    # Supply bus and well
    core.rect(top, "Metal2", 0.0, source[0], 109.25, source[1])
    core.rect(top, "NWell", *NWELL)
    core.rect(top, "pSD", -0.18, y - 0.3, devices[-1][1].x + devices[-1][1].width + 0.18, y + 4.3)
    tap_strip(core, top, "ntap1", 0.0, NTAP_Y, 120.0)

    # Start-up pull-up
    sense_up = Mos(core, top, "pmos", 109.0, 21.6, 0.3, 10.0, 1)
    core.via(top, "Metal1", "Metal2", 108.95, 21.6, 109.25, 21.9)
    drop(core, top, 119.6, 21.6, 21.9, "Metal1", "Metal3")
    bar = gate_strap(core, top, sense_up)
    drop(core, top, 114.0, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, 114.0, bar[1], BACKBONE_Y + 0.2)
    column(core, top, 119.6, 21.9, SENSE_TRACK)
    drop(core, top, 119.6, SENSE_TRACK, SENSE_TRACK + TRACK)

    # Replica and core columns, PMOS drain end
    for x in COLUMNS.values():
        drop(core, top, x, *drain)
        column(core, top, x, drain[1], 9.0)
    x = COLUMNS["core_b"]
    drop(core, top, x, pgate_bar[0], pgate_bar[1], "Metal1", "Metal3")
    column(core, top, x, pgate_bar[1], drain[1])

    # Ports
    core.pin(top, "Metal2", "vdd", 0.0, source[0], 1.0, source[1])


def nmos_rows(core, top):
    # x, w, l, ng
    specs = {
        "buf":      (5.0,   2.0,   0.26, 1),
        "mix":      (21.0,  10.0,  0.13, 2),
        "lo":       (35.5,  2.0,   0.13, 1),
        "core_a":   (40.5,  20.0,  2.0,  2),
        "sense_dn": (47.5,  10.0,  2.0,  1),
        "start":    (52.2,  1.0,   0.5,  1),
        "core_b":   (55.4,  160.0, 2.0,  16),
        "lna":      (96.0,  50.0,  0.13, 10),
        "cas":      (104.0, 5.0,   0.13, 1),
        "casb":     (107.0, 10.0,  0.13, 2),
    }
    devices = {}
    for name, (x, w, l, ng) in specs.items():
        devices[name] = Mos(core, top, "nmos", x, 0.0, w, l, ng)

    # Substrate ties above and below
    tap_strip(core, top, "ptap1", LEFT_X, BACKBONE_Y, 119.0)
    tap_strip(core, top, "ptap1", LEFT_X, UPPER_TIE_Y, 119.0)
    for x in [-2.0, 114.0]:
        drop(core, top, x, UPPER_TIE_Y + 0.2, UPPER_TIE_Y + 0.8)
        drop(core, top, x, BACKBONE_Y + 0.2, BACKBONE_Y + 0.8)
    column(core, top, -2.0, BACKBONE_Y + 0.2, UPPER_TIE_Y + 0.8)

    # Sources to the backbone
    for name in ["buf", "mix", "core_a", "sense_dn", "start", "lna", "casb"]:
        mos = devices[name]
        source, _ = nmos_buses(mos)
        bus(core, top, mos.strips(0), *source)
        xs = mos.strips(0)
        core.rect(top, "Metal2", min(xs) - VIA_W / 2, BACKBONE_Y + 0.5, max(xs) + VIA_W / 2, source[1])

    # Diode replicas
    for name in REPLICAS:
        mos, x = devices[name], COLUMNS[name]
        _, drain = nmos_buses(mos)
        xs = mos.strips(1)
        bus(core, top, xs, *drain, left=min(min(xs), x) - VIA_W / 2, right=max(max(xs), x) + VIA_W / 2)
        bar = gate_strap(core, top, mos, right=max(mos.gate(mos.ng - 1)[1], x + VIA_W / 2),
                         left=min(mos.gate(0)[0], x - VIA_W / 2))
        drop(core, top, x, *drain)
        drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
        column(core, top, x, drain[0], 9.0)

    # Cascode stack
    cas, casb = devices["cas"], devices["casb"]
    source, _ = nmos_buses(cas)
    bus(core, top, cas.strips(0), *source, right=106.15)
    _, drain = nmos_buses(casb)
    bus(core, top, casb.strips(1), *drain, left=105.85)
    drop(core, top, 106.0, *source)
    drop(core, top, 106.0, *drain)
    column(core, top, 106.0, source[0], drain[1])
    bar = gate_strap(core, top, casb)
    x = casb.strip(1)
    drop(core, top, x, *drain)
    drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, x, drain[0], bar[1])

    # Core pair and its gate line
    core_a, core_b, sense_dn, start = (devices[n] for n in ["core_a", "core_b", "sense_dn", "start"])
    for mos in [core_a, sense_dn, core_b]:
        bar = gate_strap(core, top, mos, 40.7, core_b.gate(core_b.ng - 1)[1])
    _, drain = nmos_buses(core_a)
    bus(core, top, core_a.strips(1), *drain)
    drop(core, top, COLUMNS["core_a"], *drain)
    drop(core, top, COLUMNS["core_a"], bar[0], bar[1], "Metal1", "Metal3")
    bus(core, top, core_b.strips(1), *drain)
    drop(core, top, COLUMNS["core_b"], *drain)
    source, _ = nmos_buses(core_b)
    bus(core, top, core_b.strips(0), *source)
    drop(core, top, 57.72, *source)
    column(core, top, 57.72, source[1], -3.5)

    # Start-up
    # sense runs on a Metal2 track over the NMOS row to the pull-up at the
    # far end of the mirror row.
    bus(core, top, sense_dn.strips(1), *drain)
    drop(core, top, 50.03, *drain)
    column(core, top, 50.03, drain[0], SENSE_TRACK + TRACK)
    drop(core, top, 50.03, SENSE_TRACK, SENSE_TRACK + TRACK)
    core.rect(top, "Metal2", 49.88, SENSE_TRACK, 119.75, SENSE_TRACK + TRACK)
    _, drain = nmos_buses(start)
    bus(core, top, start.strips(1), *drain)
    drop(core, top, 53.23, *drain)
    column(core, top, 53.23, drain[0], PGATE_TRACK + TRACK)
    drop(core, top, 53.23, PGATE_TRACK, PGATE_TRACK + TRACK)
    drop(core, top, 60.0, PGATE_TRACK, PGATE_TRACK + TRACK)
    core.rect(top, "Metal2", 53.08, PGATE_TRACK, 60.15, PGATE_TRACK + TRACK)
    bar = gate_strap(core, top, start, left=52.35)
    drop(core, top, 52.5, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, 52.5, bar[0], SENSE_TRACK + TRACK)
    drop(core, top, 52.5, SENSE_TRACK, SENSE_TRACK + TRACK)

    # Bias of the LO replica
    lo = devices["lo"]
    source, _ = nmos_buses(lo)
    bus(core, top, lo.strips(0), *source, left=35.13)
    drop(core, top, 35.28, *source)
    column(core, top, 35.28, source[1], -7.28)


def passives(core, top):
    # Resistors, laid along x
    # xr_core sits under core_b and xr_lo under the LO replica, with their
    # vss ends taken up to the backbone on Metal2.
    core.place(top, core.device("rppd", w="2u", l="24u", b="0"), 58.0, -3.3, rotation=270)
    drop(core, top, 57.72, -5.28, -3.32, "Metal1", "Metal3")
    drop(core, top, 82.28, -5.28, -3.32, "Metal1", "Metal2")
    core.rect(top, "Metal2", 82.13, -5.28, 82.43, BACKBONE_Y + 0.5)
    core.place(top, core.device("rppd", w="0.5u", l="27u", b="0"), 8.0, -6.8, rotation=270)
    drop(core, top, 35.28, -7.28, -6.82, "Metal1", "Metal3")
    drop(core, top, 7.72, -7.28, -6.82, "Metal1", "Metal2")
    core.rect(top, "Metal2", 7.57, -7.28, 7.87, BACKBONE_Y + 0.5)

    # Decoupling capacitors
    # Each output jogs to its capacitor on Metal2 at its own height. PLUS is
    # the TopMetal1 plate, MINUS the Metal5 plate, tied to the bottom ties.
    for name, jog, left in zip(REPLICAS, JOG_Y, CAP_X):
        x = COLUMNS[name]
        centre = left + CAP_SIZE / 2
        core.place(top, core.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u"), left, CAP_Y)
        column(core, top, x, 9.0, jog)
        drop(core, top, x, jog, jog + TRACK)
        core.rect(top, "Metal2", min(x, centre) - WIRE / 2, jog, max(x, centre) + WIRE / 2, jog + TRACK)
        drop(core, top, centre, jog, jog + TRACK)
        cap_top = CAP_Y + CAP_SIZE
        column(core, top, centre, jog + TRACK, cap_top + 3.4)
        core.via(top, "Metal3", "Metal5", centre - 0.5, cap_top + 1.4, centre + 0.5, cap_top + 3.4)
        core.via(top, "Metal5", "TopMetal1", centre - 1.0, cap_top + 1.4, centre + 1.0, cap_top + 3.4)
        core.rect(top, "TopMetal1", centre - 1.0, cap_top - 1.0, centre + 1.0, cap_top + 3.4)
        core.via(top, "Metal2", "Metal5", centre - 0.5, CAP_Y - 2.8, centre + 0.5, CAP_Y - 0.5)
        core.pin(top, "Metal3", PORTS[name], x - WIRE / 2, -8.6, x + WIRE / 2, -8.0)

    # Bottom ties and the vss return
    tap_strip(core, top, "ptap1", LEFT_X, BOTTOM_Y, 166.0)
    core.rect(top, "Metal2", LEFT_X, BOTTOM_Y, LEFT_X + 166.0, CAP_Y - 2.0)
    drop(core, top, -2.0, BOTTOM_Y + 0.2, BOTTOM_Y + 0.8)
    drop(core, top, -2.0, BACKBONE_Y + 0.2, BACKBONE_Y + 0.8)
    column(core, top, -2.0, BOTTOM_Y + 0.2, BACKBONE_Y + 0.8)
    core.pin(top, "Metal2", "vss", LEFT_X, BACKBONE_Y + 0.17, LEFT_X + 1.0, BACKBONE_Y + 0.83)
