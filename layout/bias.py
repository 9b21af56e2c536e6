# =============================================================================
# bias.py    drawing of bias, mirror row, replicas and switches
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
PAIR         = 0.76          # side of a stack that holds two cuts
STRIP_VIA    = 0.26          # Metal1 and Metal2 on a strip beside a contacted one
WIDE         = 0.8           # Metal2 and Metal3 of the vlo_cm load, 1.1 mA at ff_hot_high
RAIL_W       = 1.0           # Metal4 supply and ground rails to the block

PMOS_Y       = 21.0          # mirror row Activ
NTAP_Y       = 26.0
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

# Metal3 columns from each mirror output down to its NMOS, and the output
# columns down to the capacitors
COLUMNS      = {"buf": 5.79, "mix": 21.66, "lo": 36.16, "core_a": 43.03,
                "core_b": 60.0, "lna": 97.68, "tim": 102.36}
OUTPUTS      = {"buf": 5.79, "mix": 21.66, "lo": 36.16, "lna": 97.68, "cas": 104.41}
REPLICAS     = ["buf", "mix", "lna", "cas"]
PORTS        = {"buf": "vb_buf", "mix": "vb_mix", "lo": "vlo_cm", "lna": "vb_lna", "cas": "vcas"}

# Metal2 tracks from the mirror row to the switch and timer block
ENB_TRACK    = 17.4
TIM_TRACK    = 18.2
NCORE_TRACK  = 19.0
PGATE_LINE   = 19.8
ENABLE_TRACK = 11.0
PCAS_TRACK   = 11.0
TIM_A_TRACK  = 11.8
TIM_B_TRACK  = 14.2
FAST_TRACK   = 15.0
VB_LO_TRACK  = -6.2          # under the backbone, to the vlo_cm sink
NRET_TRACK   = -7.5          # xr_core return to its power-down switch
EN_TRACK     = 9.6           # en to its keeper, under the block tracks

BLOCK_X      = 124.0         # switch and timer block
SLOT         = 2.8
BOOST_X      = 197.0         # boost block, right of the switch and timer block
RIGHT_X      = 340.0         # end of the ties and the well
TIMER_X      = 342.0
TIMER_W      = 31.1          # along x, two of them
TIMER_L      = 31.1
TIMER_PITCH  = 34.0
NWELL        = (-0.5, 20.3, RIGHT_X - 0.5, 27.5)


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


def column(core, top, x, y1, y2, metal="Metal3", width=WIRE):
    core.rect(top, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def drop(core, top, x, y1, y2, bottom="Metal2", upper="Metal3", width=WIRE):
    """A via stack at x between y1 and y2, with two cuts or more a level."""

    # A stack too small for two cuts grows along a track, or across a bar
    x1, x2 = x - width / 2, x + width / 2
    if y2 - y1 < PAIR and x2 - x1 < PAIR:
        if TRACK - 0.01 <= y2 - y1 < 0.5:
            middle = (y1 + y2) / 2
            y1, y2 = middle - PAIR / 2, middle + PAIR / 2
        else:
            x1, x2 = x - PAIR / 2, x + PAIR / 2
    core.via(top, bottom, upper, x1, y1, x2, y2)

    # Short stacks are widened to the minimum metal area
    half = grid(max(x2 - x1, MIN_AREA / (y2 - y1)) / 2)
    if half > (x2 - x1) / 2:
        metals = ["Metal1", "Metal2", "Metal3"]
        for metal in metals[metals.index(bottom):metals.index(upper) + 1]:
            core.rect(top, metal, x - half, y1, x + half, y2)


def tap_strip(core, top, kind, x, y, length):
    """ptap1 or ntap1 bar one um high, strapped to Metal2 along its length."""
    core.place(top, core.device(kind, w=f"{length:g}u", l="1u"), x, y)
    core.via(top, "Metal1", "Metal2", x + 0.1, y + 0.17, x + length - 0.1, y + 0.83)


def nmos_buses(mos):
    """Source and drain bus heights of an NMOS, from its Activ bottom."""

    # One finger has its source and drain on separate strips, so each bus
    # takes the whole strip and holds two cuts
    if mos.ng == 1:
        return (mos.y + 0.05, mos.top - 0.05), (mos.y + 0.05, mos.top - 0.05)
    height = min(1.2, 0.3 * mos.height)
    source = (mos.y + 0.05, mos.y + 0.05 + height)
    drain = (mos.top - 0.05 - height, mos.top - 0.05)
    return source, drain



def strap_below(core, top, mos, left=None, right=None):
    """gate_strap mirrored under the Activ, for a PMOS whose sources rise to the tie."""
    x1, x2 = mos.gate(0)[0], mos.gate(mos.ng - 1)[1]
    centre = (x1 + x2) / 2
    x1, x2 = min(x1, centre - 0.2), max(x2, centre + 0.2)
    y2 = mos.y - STRAP_GAP
    core.rect(top, "GatPoly", x1, y2 - STRAP_H, x2, y2)
    count = max(1, int((x2 - x1 - 0.14 + CONT_PITCH - CONT) // CONT_PITCH))
    start = (x1 + x2 - count * CONT_PITCH + CONT_PITCH - CONT) / 2
    for i in range(count):
        cx = start + i * CONT_PITCH
        core.rect(top, "Cont", cx, y2 - 0.07 - CONT, cx + CONT, y2 - 0.07)
    bar = (mos.y - BAR_LOW - BAR_H, mos.y - BAR_LOW)
    left = x1 if left is None else min(left, x1)
    right = x2 if right is None else max(right, x2)
    core.rect(top, "Metal1", left, bar[0], right, bar[1])
    return bar


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def draw(core, top):
    pmos_rows(core, top)
    nmos_rows(core, top)
    passives(core, top)
    block(core, top)


def pmos_rows(core, top):
    y = PMOS_Y
    row = [("dummy", 2), ("buf", 6), ("mix", 15), ("lo", 4), ("core_a", 8),
           ("core_b", 8), ("lna", 27), ("tim", 1), ("dummy", 2)]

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
            # The left dummy also joins the supply pin to the tap bar, so its
            # centre strip is widened to carry that current
            centre = mos.strip(1)
            core.rect(top, "Metal1", centre - 0.4, source[0], centre + 0.4, NTAP_Y + 0.5)
            continue

        bus(core, top, mos.strips(0), *source)
        xs = mos.strips(1) + [COLUMNS[name]]
        bus(core, top, mos.strips(1), *drain, left=min(xs) - VIA_W / 2, right=max(xs) + VIA_W / 2)
        pgate_bar = gate_strap(core, top, mos, mirror[0].gate(0)[0], mirror[-1].gate(mirror[-1].ng - 1)[1])

    # Supply bus and well
    core.rect(top, "Metal2", 0.0, source[0], 109.25, source[1])
    core.rect(top, "NWell", *NWELL)
    core.rect(top, "pSD", -0.18, y - 0.3, devices[-1][1].x + devices[-1][1].width + 0.18, y + 4.3)
    tap_strip(core, top, "ntap1", 0.0, NTAP_Y, RIGHT_X - 0.8)

    # Start-up pull-up, gated by enb
    sense_up = Mos(core, top, "pmos", 109.0, 21.6, 0.3, 10.0, 1)
    drop(core, top, 109.15, 21.6, 21.9, "Metal1", "Metal2")
    drop(core, top, 119.6, 21.6, 21.9, "Metal1", "Metal3")
    bar = gate_strap(core, top, sense_up)
    drop(core, top, 117.0, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, 117.0, bar[1], ENB_TRACK)
    drop(core, top, 117.0, ENB_TRACK, ENB_TRACK + TRACK)
    column(core, top, 119.6, 21.9, SENSE_TRACK)
    drop(core, top, 119.6, SENSE_TRACK, SENSE_TRACK + TRACK)

    # Replica and core columns, PMOS drain end
    for name in ["buf", "mix", "lo", "core_a", "core_b", "lna"]:
        x = COLUMNS[name]
        drop(core, top, x, *drain)
        column(core, top, x, drain[1], 9.0)
    x = COLUMNS["core_b"]
    drop(core, top, x, pgate_bar[0], pgate_bar[1], "Metal1", "Metal3")
    column(core, top, x, pgate_bar[1], drain[1])

    # Timer unit, down to its track
    x = COLUMNS["tim"]
    drop(core, top, x, *drain)
    column(core, top, x, drain[1], TIM_TRACK)
    drop(core, top, x, TIM_TRACK, TIM_TRACK + TRACK)

    # Ports
    core.pin(top, "Metal2", "vdd", 0.0, source[0], 1.0, source[1])


def nmos_rows(core, top):
    # x, w, l, ng
    specs = {
        "buf":      (5.0,   2.0,   0.26, 1),
        "mix":      (21.0,  11.0,  0.13, 2),
        "lo":       (35.5,  2.5,   0.13, 1),
        "core_a":   (40.5,  20.0,  2.0,  2),
        "sense_dn": (47.5,  10.0,  2.0,  1),
        "start":    (52.2,  1.0,   0.5,  1),
        "core_b":   (55.4,  160.0, 2.0,  16),
        "lna":      (96.0,  40.0,  0.13, 8),
        "cas":      (104.0, 20.0,  0.13, 4),
        "casb":     (107.4, 40.0,  0.13, 8),
    }
    devices = {}
    for name, (x, w, l, ng) in specs.items():
        devices[name] = Mos(core, top, "nmos", x, 0.0, w, l, ng)

    # Substrate ties above and below, joined at both ends of the rows
    tap_strip(core, top, "ptap1", LEFT_X, BACKBONE_Y, RIGHT_X - LEFT_X)
    tap_strip(core, top, "ptap1", LEFT_X, UPPER_TIE_Y, RIGHT_X - LEFT_X)
    for x in [-2.0, 114.0]:
        drop(core, top, x, UPPER_TIE_Y + 0.2, UPPER_TIE_Y + 0.8)
        drop(core, top, x, BACKBONE_Y + 0.2, BACKBONE_Y + 0.8)
        column(core, top, x, BACKBONE_Y + 0.2, UPPER_TIE_Y + 0.8)

    # Sources to the backbone
    for name in ["buf", "mix", "lo", "core_a", "sense_dn", "start", "lna", "casb"]:
        mos = devices[name]
        source, _ = nmos_buses(mos)
        bus(core, top, mos.strips(0), *source)
        xs = mos.strips(0)
        core.rect(top, "Metal2", min(xs) - VIA_W / 2, BACKBONE_Y + 0.5, max(xs) + VIA_W / 2, source[1])

    # Diode replicas
    for name in REPLICAS + ["lo"]:
        mos, x = devices[name], COLUMNS.get(name, OUTPUTS[name])
        _, drain = nmos_buses(mos)
        xs = mos.strips(1)
        bus(core, top, xs, *drain, left=min(min(xs), x) - VIA_W / 2, right=max(max(xs), x) + VIA_W / 2)
        bar = gate_strap(core, top, mos, right=max(mos.gate(mos.ng - 1)[1], x + VIA_W / 2),
                         left=min(mos.gate(0)[0], x - VIA_W / 2))
        drop(core, top, x, *drain)
        drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
        column(core, top, x, drain[0], 9.0)

    # The vlo_cm sink's diode goes on down to its own track
    _, drain = nmos_buses(devices["lo"])
    column(core, top, COLUMNS["lo"], VB_LO_TRACK, drain[0])
    tap(core, top, COLUMNS["lo"], VB_LO_TRACK)

    # Cascode stack
    cas, casb = devices["cas"], devices["casb"]
    link = 106.85
    source, _ = nmos_buses(cas)
    bus(core, top, cas.strips(0), *source, right=link + VIA_W / 2)
    _, drain = nmos_buses(casb)
    bus(core, top, casb.strips(1), *drain, left=link - VIA_W / 2)
    drop(core, top, link, *source)
    drop(core, top, link, *drain)
    column(core, top, link, source[0], drain[1])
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
    # far end of the mirror row, and on to its power-down switch.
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
    bar = gate_strap(core, top, start, left=52.25)
    drop(core, top, 52.4, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, 52.4, bar[0], SENSE_TRACK + TRACK)
    drop(core, top, 52.4, SENSE_TRACK, SENSE_TRACK + TRACK)


def passives(core, top):
    # Resistor, laid along x
    # xr_core sits under core_b, with its vss end taken up to the backbone
    # on Metal2.
    core.place(top, core.device("rppd", w="2u", l="24u", b="0"), 58.0, -3.3, rotation=270)
    drop(core, top, 57.72, -5.28, -3.32, "Metal1", "Metal3")

    # The return end goes down to its track and on to xmn_core_on
    drop(core, top, 82.28, -5.28, -3.32, "Metal1", "Metal3")
    column(core, top, 82.28, NRET_TRACK, -3.32)
    tap(core, top, 82.28, NRET_TRACK)

    # Decoupling capacitors
    # Each output jogs to its capacitor on Metal2 at its own height. PLUS is
    # the TopMetal1 plate, MINUS the Metal5 plate, tied to the bottom ties.
    for name, jog, left in zip(OUTPUTS, JOG_Y, CAP_X):
        x = OUTPUTS[name]
        centre = left + CAP_SIZE / 2
        core.place(top, core.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u"), left, CAP_Y)
        column(core, top, x, -8.0 if name == "lo" else 9.0, jog)
        drop(core, top, x, jog, jog + TRACK)
        core.rect(top, "Metal2", min(x, centre) - WIRE / 2, jog, max(x, centre) + WIRE / 2, jog + TRACK)
        drop(core, top, centre, jog, jog + TRACK)
        plate(core, top, centre, jog + TRACK, CAP_Y + CAP_SIZE)
        core.pin(top, "Metal3", PORTS[name], x - WIRE / 2, -8.6, x + WIRE / 2, -8.0)

    # Bottom ties and the vss return
    length = TIMER_X + TIMER_PITCH + TIMER_W + 3.0 - LEFT_X
    tap_strip(core, top, "ptap1", LEFT_X, BOTTOM_Y, length)
    core.rect(top, "Metal2", LEFT_X, BOTTOM_Y, LEFT_X + length, CAP_Y - 2.0)
    drop(core, top, -2.0, BOTTOM_Y + 0.2, BOTTOM_Y + 0.8)
    drop(core, top, -2.0, BACKBONE_Y + 0.2, BACKBONE_Y + 0.8)
    column(core, top, -2.0, BOTTOM_Y + 0.2, BACKBONE_Y + 0.8)
    core.pin(top, "Metal2", "vss", LEFT_X, BACKBONE_Y + 0.17, LEFT_X + 1.0, BACKBONE_Y + 0.83)


def plate(core, top, centre, y, cap_top):
    """Column from y down to a capacitor's PLUS plate, MINUS to the bottom ties."""
    column(core, top, centre, y, cap_top + 3.4)
    core.via(top, "Metal3", "Metal5", centre - 0.5, cap_top + 1.4, centre + 0.5, cap_top + 3.4)
    core.via(top, "Metal5", "TopMetal1", centre - 1.5, cap_top + 1.4, centre + 1.5, cap_top + 3.4)
    core.rect(top, "TopMetal1", centre - 1.5, cap_top - 1.0, centre + 1.5, cap_top + 3.4)
    core.via(top, "Metal2", "Metal5", centre - 0.5, CAP_Y - 2.8, centre + 0.5, CAP_Y - 0.5)


# -----------------------------------------------------------------------------
# Switch and timer block
# -----------------------------------------------------------------------------
# One-finger devices stand in slots, NMOS in the lower row and PMOS above.
# Each slot has a drain column on its right strip and gate columns beside
# it. Internal nets run on Metal2 tracks between the rows, the outputs on
# the capacitor jogs below.

class Slot:
    def __init__(self, x, l=0.13):
        self.x = x
        self.l = l
        self.drain = x + 0.15 + l + STRIP_SHIFT
        self.gate_n = self.drain + 0.8
        self.gate_p = self.gate_n + 0.8


def strip_drop(core, top, mos, k, upper="Metal3"):
    x = mos.strip(k)
    drop(core, top, x, mos.y + 0.05, mos.top - 0.05, "Metal1", upper, width=STRIP_VIA)
    return x


def to_ground(core, top, mos):
    x = mos.strip(0)
    core.rect(top, "Metal1", x - 0.15, BACKBONE_Y + 0.5, x + 0.15, mos.y + 0.1)


def to_supply(core, top, mos):
    for x in mos.strips(0):
        core.rect(top, "Metal1", x - 0.15, mos.top - 0.1, x + 0.15, NTAP_Y + 0.5)


def nmos_gate(core, top, mos, x):
    bar = gate_strap(core, top, mos, right=x + PAIR / 2)
    drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
    return bar


def pmos_gate(core, top, mos, x, left=None, right=None):
    bar = strap_below(core, top, mos, left=left, right=x + PAIR / 2 if right is None else right)
    drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
    return bar


def tap(core, top, x, y):
    """A column meets a Metal2 track."""
    drop(core, top, x, y, y + TRACK)


def track(core, top, y, xs):
    core.rect(top, "Metal2", min(xs) - WIRE / 2, y, max(xs) + WIRE / 2, y + TRACK)
    for x in xs:
        tap(core, top, x, y)


def inverter(core, top, slot, wn, wp):
    """An inverter on one slot, its gate and output each one column."""
    n = Mos(core, top, "nmos", slot.x, 0.0, wn, slot.l, 1)
    p = Mos(core, top, "pmos", slot.x, PMOS_Y, wp, slot.l, 1)
    to_ground(core, top, n)
    to_supply(core, top, p)

    # A finger too short for two cuts takes its stack downwards, clear of
    # the gate bar above it
    if n.height < PAIR + 0.1:
        drop(core, top, slot.drain, n.top - 0.05 - PAIR, n.top - 0.05, "Metal1", "Metal3", width=STRIP_VIA)
    else:
        strip_drop(core, top, n, 1)
    strip_drop(core, top, p, 1)
    column(core, top, slot.drain, n.top - 0.05 - PAIR, p.top - 0.05)
    low = nmos_gate(core, top, n, slot.gate_n)
    high = pmos_gate(core, top, p, slot.gate_n)
    column(core, top, slot.gate_n, low[0], high[1])
    return n, p


def block(core, top):
    slots = []
    x = BLOCK_X
    for l in [0.13, 0.13, 1.0, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13,
              0.13, 0.13, 0.13, 0.13, 0.13]:
        slots.append(Slot(x, l))
        x += SLOT + l - 0.13
    en_a, en_b, tim_a, tim_b, nor_a, nor_b, reset, off, sense_off = slots[:9]
    pull_downs = dict(zip(["buf", "mix", "lo", "lna", "cas"], slots[9:14]))
    sink_x = x
    cas_d = Slot(sink_x + 12.6, 2.0)

    # Enable inverters, en to enb to enable
    inverter(core, top, en_a, 0.5, 1.0)
    inverter(core, top, en_b, 1.0, 2.0)
    core.pin(top, "Metal3", "en", en_a.gate_n - WIRE / 2, 5.0, en_a.gate_n + WIRE / 2, 6.0)

    # Core return switch and timer hold, in the free stretch of the NMOS row
    # between the ties and the block
    core_switch = Mos(core, top, "nmos", 114.8, 0.0, 100.0, 0.13, 10)
    source, drain = nmos_buses(core_switch)
    bus(core, top, core_switch.strips(0), *source)
    xs = core_switch.strips(0)
    core.rect(top, "Metal2", min(xs) - VIA_W / 2, BACKBONE_Y + 0.5, max(xs) + VIA_W / 2, source[1])
    nret = core_switch.x + core_switch.width + 0.5
    bus(core, top, core_switch.strips(1), *drain, right=nret + VIA_W / 2)
    drop(core, top, nret, *drain)
    column(core, top, nret, NRET_TRACK, drain[1])
    tap(core, top, nret, NRET_TRACK)
    core.rect(top, "Metal2", 82.28 - WIRE / 2, NRET_TRACK, nret + WIRE / 2, NRET_TRACK + TRACK)
    switch_enable = (core_switch.x + core_switch.x + core_switch.width) / 2
    bar = gate_strap(core, top, core_switch)
    drop(core, top, switch_enable, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, switch_enable, bar[0], ENABLE_TRACK + TRACK)

    hold = Slot(nret + 0.7)
    n = Mos(core, top, "nmos", hold.x, 0.0, 1.0, 0.13, 1)
    to_ground(core, top, n)
    strip_drop(core, top, n, 1)
    column(core, top, hold.drain, n.y + 0.05, TIM_TRACK + TRACK)
    tap(core, top, hold.drain, TIM_TRACK)
    low = nmos_gate(core, top, n, hold.gate_n)
    column(core, top, hold.gate_n, low[0], SENSE_TRACK + TRACK)
    tap(core, top, hold.gate_n, SENSE_TRACK)

    # Timer sense inverters, tim to tim_a to tim_b
    inverter(core, top, tim_a, 1.0, 1.0)
    inverter(core, top, tim_b, 1.0, 2.0)

    # fast = NOR(tim_b, enb), PMOS in series through a Metal2 link
    n_a = Mos(core, top, "nmos", nor_a.x, 0.0, 1.0, 0.13, 1)
    p_a = Mos(core, top, "pmos", nor_a.x, PMOS_Y, 2.0, 0.13, 1)
    p_b = Mos(core, top, "pmos", nor_b.x, PMOS_Y, 2.0, 0.13, 1)
    to_ground(core, top, n_a)
    strip_drop(core, top, n_a, 1)
    to_supply(core, top, p_a)
    strip_drop(core, top, p_a, 1, "Metal2")
    strip_drop(core, top, p_b, 0, "Metal2")
    strip_drop(core, top, p_b, 1)
    core.rect(top, "Metal2", p_a.strip(1) - STRIP_VIA / 2, PMOS_Y + 0.3,
              p_b.strip(0) + STRIP_VIA / 2, PMOS_Y + 0.7)
    column(core, top, nor_a.drain, n_a.y + 0.05, FAST_TRACK + TRACK)
    column(core, top, nor_b.drain, FAST_TRACK, p_b.top - 0.05)
    low = nmos_gate(core, top, n_a, nor_a.gate_n)
    high = pmos_gate(core, top, p_a, nor_a.gate_n)
    column(core, top, nor_a.gate_n, low[0], high[1])
    high = pmos_gate(core, top, p_b, nor_b.gate_n)
    column(core, top, nor_b.gate_n, TIM_B_TRACK, high[1])
    core.pin(top, "Metal3", "fast", nor_b.drain - WIRE / 2, 16.0, nor_b.drain + WIRE / 2, 17.0)

    # The slow fall device of fast is too long for its slot. It stands left
    # of the boost block, drain stack reaching down and gate leaving on the
    # left, as the en keeper does.
    slow = Mos(core, top, "nmos", BOOST_X - 3.17, 0.0, 0.3, 2.0, 1)
    to_ground(core, top, slow)
    fall = slow.strip(1)
    drop(core, top, fall, slow.top - 0.05 - PAIR, slow.top - 0.05, "Metal1", "Metal3", width=STRIP_VIA)
    column(core, top, fall, slow.top - 0.05 - PAIR, FAST_TRACK + TRACK)
    fall_gate = slow.x - 0.73
    bar = gate_strap(core, top, slow, left=fall_gate - PAIR / 2)
    drop(core, top, fall_gate, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, fall_gate, bar[0], TIM_B_TRACK + TRACK)

    # Timer reset
    n = Mos(core, top, "nmos", reset.x, 0.0, 1.0, 0.13, 1)
    to_ground(core, top, n)
    strip_drop(core, top, n, 1)
    column(core, top, reset.drain, n.y + 0.05, TIM_TRACK + TRACK)
    low = nmos_gate(core, top, n, reset.gate_n)
    column(core, top, reset.gate_n, low[0], ENB_TRACK + TRACK)

    # Core and mirror switches
    n = Mos(core, top, "nmos", off.x, 0.0, 1.0, 0.13, 1)
    p = Mos(core, top, "pmos", off.x, PMOS_Y, 1.0, 0.13, 1)
    to_ground(core, top, n)
    to_supply(core, top, p)
    strip_drop(core, top, n, 1)
    column(core, top, off.drain, n.y + 0.05, NCORE_TRACK + TRACK)

    # pgate leaves on a stub to the free column over the next slot, since
    # the ncore column below takes this one
    strip_drop(core, top, p, 1, "Metal2")
    pgate = sense_off.drain
    core.rect(top, "Metal2", p.strip(1) - STRIP_VIA / 2, PMOS_Y + 0.3, pgate + WIRE / 2, PMOS_Y + 0.7)
    drop(core, top, pgate, PMOS_Y + 0.3, PMOS_Y + 0.7)
    column(core, top, pgate, PGATE_LINE, PMOS_Y + 0.7)
    low = nmos_gate(core, top, n, off.gate_n)
    column(core, top, off.gate_n, low[0], ENB_TRACK + TRACK)
    high = pmos_gate(core, top, p, off.gate_p)
    column(core, top, off.gate_p, ENABLE_TRACK, high[1])

    n = Mos(core, top, "nmos", sense_off.x, 0.0, 1.0, 0.13, 1)
    to_ground(core, top, n)
    strip_drop(core, top, n, 1)
    column(core, top, sense_off.drain, n.y + 0.05, SENSE_TRACK + TRACK)
    low = nmos_gate(core, top, n, sense_off.gate_n)
    column(core, top, sense_off.gate_n, low[0], ENB_TRACK + TRACK)
    core.rect(top, "Metal2", 119.6, SENSE_TRACK, sense_off.drain + WIRE / 2, SENSE_TRACK + TRACK)
    tap(core, top, sense_off.drain, SENSE_TRACK)

    # Output pull-downs, drains down to the capacitor jogs
    for name, slot in pull_downs.items():
        n = Mos(core, top, "nmos", slot.x, 0.0, 1.0, 0.13, 1)
        to_ground(core, top, n)
        strip_drop(core, top, n, 1)
        jog = JOG_Y[list(OUTPUTS).index(name)]
        column(core, top, slot.drain, jog, n.top - 0.05)
        tap(core, top, slot.drain, jog)
        low = nmos_gate(core, top, n, slot.gate_n)
        column(core, top, slot.gate_n, low[0], ENB_TRACK + TRACK)

    # en keeper, where the vlo_cm sink was wider. Its drain stack reaches
    # down from the short finger, and its gate leaves on the left, so that
    # both stay clear of the vcas column and of the sink.
    n = Mos(core, top, "nmos", sink_x + 0.23, 0.0, 0.3, 4.0, 1)
    to_ground(core, top, n)
    keeper = n.strip(1)
    drop(core, top, keeper, n.top - 0.05 - PAIR, n.top - 0.05, "Metal1", "Metal3", width=STRIP_VIA)
    column(core, top, keeper, n.top - 0.05 - PAIR, EN_TRACK + TRACK)
    keeper_gate = sink_x - 0.5
    bar = gate_strap(core, top, n, left=keeper_gate - PAIR / 2)
    drop(core, top, keeper_gate, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, keeper_gate, bar[0], ENB_TRACK + TRACK)

    # vlo_cm sink, gate on vb_lo and drain on vlo_cm, both from below. It
    # keeps the right end of the old 15-finger sink, so that its columns
    # stay clear of the vcas column.
    n = Mos(core, top, "nmos", sink_x + 6.63, 0.0, 5.0, 0.13, 2)
    source, drain = nmos_buses(n)
    bus(core, top, n.strips(0), *source)
    xs = n.strips(0)
    core.rect(top, "Metal2", min(xs) - VIA_W / 2, BACKBONE_Y + 0.5, max(xs) + VIA_W / 2, source[1])
    sink_drain = n.x + n.width + 0.5
    sink_gate = sink_drain + 1.2
    bus(core, top, n.strips(1), *drain, right=sink_drain + WIDE / 2)
    lo_jog = JOG_Y[2]
    drop(core, top, sink_drain, *drain, width=WIDE)
    column(core, top, sink_drain, lo_jog, drain[1], width=WIDE)
    drop(core, top, sink_drain, lo_jog - 0.2, lo_jog + 0.6, width=WIDE)
    bar = gate_strap(core, top, n, right=sink_gate + PAIR / 2)
    drop(core, top, sink_gate, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, sink_gate, VB_LO_TRACK, bar[1])
    tap(core, top, sink_gate, VB_LO_TRACK)

    # vcas source, a wide diode and its copy at a quarter of the unit density
    n = Mos(core, top, "nmos", cas_d.x, 0.0, 10.0, 2.0, 1)
    to_ground(core, top, n)
    strip_drop(core, top, n, 1)
    column(core, top, cas_d.drain, n.y + 0.05, PCAS_TRACK + TRACK)
    low = nmos_gate(core, top, n, cas_d.gate_n)
    column(core, top, cas_d.gate_n, low[0], NCORE_TRACK + TRACK)
    diode = Mos(core, top, "pmos", pull_downs["buf"].x, PMOS_Y, 64.0, 0.5, 16)
    copy = Mos(core, top, "pmos", diode.x + diode.width + 0.6, PMOS_Y, 64.0, 0.5, 16)
    drain = (PMOS_Y + 2.6, PMOS_Y + 3.8)
    pcas, vcas = diode.x + 2.5, copy.x + 1.0
    for mos, x in [(diode, pcas), (copy, vcas)]:
        to_supply(core, top, mos)
        xs = mos.strips(1) + [x]
        bus(core, top, mos.strips(1), *drain, left=min(xs) - VIA_W / 2, right=max(xs) + VIA_W / 2)
        drop(core, top, x, *drain)
    core.rect(top, "pSD", diode.x - 0.18, PMOS_Y - 0.3, copy.x + copy.width + 0.18, PMOS_Y + 4.3)
    pmos_gate(core, top, diode, pcas, right=copy.gate(copy.ng - 1)[1])
    strap_below(core, top, copy)
    column(core, top, pcas, PCAS_TRACK, drain[1])
    cas_jog = JOG_Y[4]
    column(core, top, vcas, cas_jog, drain[1])
    tap(core, top, vcas, cas_jog)

    # Supply switch of the vlo_cm load, at the end of the PMOS row, and xr_lo
    # laid along x under it, from nlo to vlo_cm
    switch = Mos(core, top, "pmos", copy.x + copy.width + 0.6, PMOS_Y, 40.0, 0.13, 20)
    core.rect(top, "pSD", copy.x + copy.width, PMOS_Y - 0.3, switch.x + switch.width + 0.18, PMOS_Y + 4.3)
    to_supply(core, top, switch)
    nlo = switch.x + switch.width + 0.5
    switch_gate = nlo + 1.2
    bus(core, top, switch.strips(1), PMOS_Y + 0.3, PMOS_Y + 1.5, right=nlo + WIDE / 2)
    drop(core, top, nlo, PMOS_Y + 0.3, PMOS_Y + 1.5, width=WIDE)
    pmos_gate(core, top, switch, switch_gate)
    column(core, top, switch_gate, ENB_TRACK, PMOS_Y - BAR_LOW)
    # The via stacks cover both heads and reach below them, clear of the
    # vb_lo track that passes under the left one.
    start = nlo - 14.68
    core.place(top, core.device("rppd", w="0.5u", l="14.4u", b="0"), start, -2.8, rotation=270)
    drop(core, top, nlo, -4.3, -2.82, "Metal1", "Metal3", width=WIDE)
    column(core, top, nlo, -4.3, PMOS_Y + 1.5, width=WIDE)
    end = start - 0.28
    drop(core, top, end, -4.3, -2.82, "Metal1", "Metal3", width=WIDE)

    column(core, top, end, lo_jog - 0.2, -2.82, width=WIDE)
    drop(core, top, end, lo_jog - 0.2, lo_jog + 0.6, width=WIDE)
    core.rect(top, "Metal2", sink_drain - WIDE / 2, lo_jog - 0.2, end + WIDE / 2, lo_jog + 0.6)

    # Metal4 rails carry the load's supply and ground current past the thin
    # tie straps, from the pins to the switch and the sink
    rail = (NTAP_Y + 0.1, NTAP_Y + 0.1 + RAIL_W)
    core.rect(top, "Metal4", 0.1, PMOS_Y + 0.2, 1.1, rail[1])
    core.via(top, "Metal2", "Metal4", 0.1, PMOS_Y + 0.2, 1.1, PMOS_Y + 1.4)
    core.rect(top, "Metal4", 0.1, rail[0], switch.x + switch.width, rail[1])
    core.via(top, "Metal2", "Metal4", 0.1, NTAP_Y + 0.17, 1.1, NTAP_Y + 0.83)
    core.via(top, "Metal2", "Metal4", switch.x, NTAP_Y + 0.17, switch.x + switch.width - 0.2, NTAP_Y + 0.83)
    ground = (BACKBONE_Y, BACKBONE_Y + RAIL_W)
    core.rect(top, "Metal4", LEFT_X, ground[0], sink_drain - WIDE, ground[1])
    core.rect(top, "Metal2", LEFT_X, ground[0], 0.35, ground[1])
    core.via(top, "Metal2", "Metal4", -1.25, ground[0], 0.35, ground[1])
    core.via(top, "Metal2", "Metal4", vcas + 0.6, BACKBONE_Y + 0.17, sink_drain - WIDE, BACKBONE_Y + 0.83)

    # Tracks
    track(core, top, ENB_TRACK, [en_a.drain, en_b.gate_n, nor_a.gate_n, reset.gate_n, off.gate_n,
                                 sense_off.gate_n, keeper_gate, switch_gate]
          + [slot.gate_n for slot in pull_downs.values()])
    core.rect(top, "Metal2", 117.0, ENB_TRACK, en_a.drain, ENB_TRACK + TRACK)
    track(core, top, ENABLE_TRACK, [switch_enable, en_b.drain, off.gate_p])
    track(core, top, EN_TRACK, [en_a.gate_n, keeper])
    track(core, top, TIM_A_TRACK, [tim_a.drain, tim_b.gate_n])
    track(core, top, TIM_B_TRACK, [tim_b.drain, nor_b.gate_n, fall_gate])
    track(core, top, FAST_TRACK, [nor_a.drain, nor_b.drain, fall])
    track(core, top, PCAS_TRACK, [pcas, cas_d.drain])
    timers = [TIMER_X + TIMER_W / 2, TIMER_X + TIMER_PITCH + TIMER_W / 2]
    track(core, top, TIM_TRACK, [tim_a.gate_n, reset.drain] + timers)
    core.rect(top, "Metal2", COLUMNS["tim"], TIM_TRACK, tim_a.gate_n, TIM_TRACK + TRACK)
    track(core, top, NCORE_TRACK, [off.drain, cas_d.gate_n])
    core.rect(top, "Metal2", COLUMNS["core_a"], NCORE_TRACK, off.drain, NCORE_TRACK + TRACK)
    tap(core, top, COLUMNS["core_a"], NCORE_TRACK)
    track(core, top, PGATE_LINE, [pgate])
    core.rect(top, "Metal2", COLUMNS["lo"], VB_LO_TRACK, sink_gate + WIRE / 2, VB_LO_TRACK + TRACK)
    core.rect(top, "Metal2", COLUMNS["core_b"], PGATE_LINE, pgate, PGATE_LINE + TRACK)
    tap(core, top, COLUMNS["core_b"], PGATE_LINE)

    # Jogs of the outputs, on to the block
    ends = {"buf": [pull_downs["buf"].drain], "mix": [pull_downs["mix"].drain],
            "lo": [pull_downs["lo"].drain, sink_drain], "lna": [pull_downs["lna"].drain],
            "cas": [pull_downs["cas"].drain, vcas]}
    for name, jog in zip(OUTPUTS, JOG_Y):
        x = OUTPUTS[name]
        core.rect(top, "Metal2", x, jog, max(ends[name]) + WIRE / 2, jog + TRACK)

    # Boost block, fed from the nets of this block
    sources = {"pgate": pgate, "enable": off.gate_p, "pcas": pcas, "vb_lo": sink_gate,
               "lna": pull_downs["lna"].drain, "mix": pull_downs["mix"].drain,
               "cas": vcas, "lo": end, "ground": sink_drain - WIDE,
               "supply": switch.x + switch.width}
    boost(core, top, sources)

    # Timer capacitors
    for centre in timers:
        left = centre - TIMER_W / 2
        core.place(top, core.device("cmim", w=f"{TIMER_W:g}u", l=f"{TIMER_L:g}u"), left, CAP_Y)
        plate(core, top, centre, TIM_TRACK + TRACK, CAP_Y + TIMER_L)


# -----------------------------------------------------------------------------
# Boost block
# -----------------------------------------------------------------------------
# The boost logic stands in slots at the left. The copies of the lna and mix
# mirror units form a second mirror segment with dummies at its ends, and
# each copy has its diode and source switch in the NMOS row under it. Nets
# from the switch and timer block arrive on Metal4 bridges or on extended
# Metal2 tracks.

BST_I_TRACK  = 7.0
BST_N_TRACK  = 7.8
BST_TRACK    = 8.6
ENABLE_LINK  = 12.4          # Metal4 bridges, 0.8 um high
PCAS_LINK    = 14.6
PGATE_LINK   = 20.4
LOW_BUS      = (PMOS_Y + 0.2, PMOS_Y + 1.4)
HIGH_BUS     = (PMOS_Y + 2.6, PMOS_Y + 3.8)
RESISTOR_Y   = 14.3          # top edge of xr_lo_f, laid along x
SWITCH_Y     = PMOS_Y - 0.7  # 5 um PMOS switches, the well widened under them


def landing(core, top, x, y):
    """Metal3 column meets a Metal4 bridge with two cuts."""
    core.via(top, "Metal3", "Metal4", x - WIRE / 2, y, x + WIRE / 2, y + 0.8)


def bridge(core, top, x1, x2, y):
    landing(core, top, x1, y)
    landing(core, top, x2, y)
    core.rect(top, "Metal4", min(x1, x2) - WIRE / 2, y, max(x1, x2) + WIRE / 2, y + 0.8)


def strap_left(core, top, mos, x):
    """PMOS gate bar below the Activ, taken to a column at x on the left."""
    bar = strap_below(core, top, mos, left=x - PAIR / 2)
    drop(core, top, x, bar[0], bar[1], "Metal1", "Metal3")
    return bar


def supply_dummy(core, top, mos):
    """Dummy PMOS with gate, source and drain strapped to the n-tap."""
    gate_strap(core, top, mos, mos.strip(0) - 0.15, mos.strip(mos.ng) + 0.15)
    for x in mos.strips(0) + mos.strips(1):
        core.rect(top, "Metal1", x - 0.15, mos.top - 0.1, x + 0.15, NTAP_Y + 0.5)


def stack(core, top, diode, switch, output, gate):
    """NMOS diode over its source switch, joined on a Metal3 link.

    The diode's drain and gate go to the column at output, on its left, and
    the switch's gate to the column at gate, on its right.
    """
    _, drain = nmos_buses(diode)
    xs = diode.strips(1)
    bus(core, top, xs, *drain, left=output - VIA_W / 2)
    bar = gate_strap(core, top, diode, left=output - VIA_W / 2)
    drop(core, top, output, *drain)
    drop(core, top, output, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, output, drain[0], bar[1])
    source_switch(core, top, diode, switch, gate)


def source_switch(core, top, mos, switch, gate):
    """Source of an NMOS to vss through its switch, joined on a Metal3 link
    on its right, with the switch's gate on the boost track."""
    source, _ = nmos_buses(mos)
    link = mos.x + mos.width + 0.3
    bus(core, top, mos.strips(0), *source, right=link + VIA_W / 2)
    _, high = nmos_buses(switch)
    bus(core, top, switch.strips(1), *high, left=link - VIA_W / 2)
    drop(core, top, link, *source)
    drop(core, top, link, *high)
    column(core, top, link, source[0], high[1])
    ground_bus(core, top, switch)
    nmos_gate(core, top, switch, gate)
    column(core, top, gate, switch.top, BST_TRACK + TRACK)
    tap(core, top, gate, BST_TRACK)


def ground_bus(core, top, mos):
    source, _ = nmos_buses(mos)
    bus(core, top, mos.strips(0), *source)
    xs = mos.strips(0)
    core.rect(top, "Metal2", min(xs) - VIA_W / 2, BACKBONE_Y + 0.5, max(xs) + VIA_W / 2, source[1])


def well(core, top, mos):
    """NWell and pSD under a PMOS that starts below the mirror row."""
    core.rect(top, "NWell", mos.x - 1.0, mos.y - 0.8, mos.x + mos.width + 1.0, NWELL[3])
    core.rect(top, "pSD", mos.x - 0.18, mos.y - 0.3, mos.x + mos.width + 0.18, PMOS_Y + 4.3)


def widen(core, top, mos):
    """Every strip of a device widened to 0.3 um of Metal1 along its finger."""
    for k in range(mos.ng + 1):
        x = mos.strip(k)
        core.rect(top, "Metal1", x - 0.15, mos.y + 0.05, x + 0.15, mos.top - 0.05)


def boost(core, top, sources):
    x = BOOST_X

    # Skewed inverter on tim, PMOS shifted so that both drains share a column
    slot = Slot(x, 0.5)
    n = Mos(core, top, "nmos", slot.x, 0.0, 4.0, 0.5, 1)
    p = Mos(core, top, "pmos", slot.drain - 2.53, PMOS_Y, 0.3, 2.0, 1)
    to_ground(core, top, n)
    to_supply(core, top, p)
    strip_drop(core, top, n, 1)
    drop(core, top, slot.drain, p.y + 0.05, p.y + 0.05 + PAIR, "Metal1", "Metal3", width=STRIP_VIA)
    column(core, top, slot.drain, n.y + 0.05, p.y + 0.05 + PAIR)
    low = nmos_gate(core, top, n, slot.gate_n)
    high = pmos_gate(core, top, p, slot.gate_n)
    column(core, top, slot.gate_n, low[0], high[1])
    tap(core, top, slot.gate_n, TIM_TRACK)
    bst_i = [slot.drain]

    # boost_n = NAND(bst_i, enable), the enable input first so that its
    # series NMOS joins the other on a short Metal2 link
    enable = Slot(x + 3.2)
    n_c = Mos(core, top, "nmos", enable.x, 0.0, 1.0, 0.13, 1)
    p_c = Mos(core, top, "pmos", enable.x, PMOS_Y, 1.0, 0.13, 1)
    to_ground(core, top, n_c)
    to_supply(core, top, p_c)
    strip_drop(core, top, n_c, 1, "Metal2")
    strip_drop(core, top, p_c, 1, "Metal2")
    low = nmos_gate(core, top, n_c, enable.gate_n)
    high = pmos_gate(core, top, p_c, enable.gate_n)
    column(core, top, enable.gate_n, low[0], high[1])
    bridge(core, top, sources["enable"], enable.gate_n, ENABLE_LINK)

    nand = Slot(enable.x + SLOT)
    n_b = Mos(core, top, "nmos", nand.x, 0.0, 1.0, 0.13, 1)
    p_b = Mos(core, top, "pmos", nand.x, PMOS_Y, 1.0, 0.13, 1)
    to_supply(core, top, p_b)
    strip_drop(core, top, n_b, 0, "Metal2")
    strip_drop(core, top, n_b, 1)
    strip_drop(core, top, p_b, 1)
    core.rect(top, "Metal2", n_c.strip(1) - STRIP_VIA / 2, 0.3, n_b.strip(0) + STRIP_VIA / 2, 0.7)
    core.rect(top, "Metal2", p_c.strip(1) - STRIP_VIA / 2, PMOS_Y + 0.3, p_b.strip(1), PMOS_Y + 0.7)
    column(core, top, nand.drain, n_b.y + 0.05, p_b.top - 0.05)
    low = nmos_gate(core, top, n_b, nand.gate_n)
    high = pmos_gate(core, top, p_b, nand.gate_n)
    column(core, top, nand.gate_n, low[0], high[1])
    bst_i.append(nand.gate_n)
    bst_n = [nand.drain]

    # Output inverter, boost_n to bst
    last = Slot(nand.x + SLOT)
    inverter(core, top, last, 1.0, 2.0)
    bst_n.append(last.gate_n)
    bst = [last.drain]

    # Source switches and copies of the lna and mix units, one segment
    # between dummies, so that the copies see the same neighbours as the
    # mirror row
    switch_lna = Mos(core, top, "pmos", last.x + 4.0, SWITCH_Y, 20.0, 0.13, 4)
    left_dummy = Mos(core, top, "pmos", switch_lna.x + switch_lna.width + 0.6, PMOS_Y, 8.0, 1.0, 2)
    lna = Mos(core, top, "pmos", left_dummy.x + left_dummy.width + 0.4, PMOS_Y, 108.0, 1.0, 27)
    mix = Mos(core, top, "pmos", lna.x + lna.width + 1.2, PMOS_Y, 60.0, 1.0, 15)
    right_dummy = Mos(core, top, "pmos", mix.x + mix.width + 0.4, PMOS_Y, 8.0, 1.0, 2)
    switch_mix = Mos(core, top, "pmos", right_dummy.x + right_dummy.width + 0.6, SWITCH_Y, 10.0, 0.13, 2)
    for mos in [left_dummy, right_dummy]:
        supply_dummy(core, top, mos)
    for switch in [switch_lna, switch_mix]:
        to_supply(core, top, switch)
        well(core, top, switch)

    gate = switch_lna.x - 0.8
    rising = [(gate, strap_left(core, top, switch_lna, gate))]
    gate = switch_mix.x + switch_mix.width + 0.6
    rising.append((gate, pmos_gate(core, top, switch_mix, gate)))

    bus(core, top, switch_lna.strips(1) + lna.strips(0), *LOW_BUS)
    bus(core, top, mix.strips(0) + switch_mix.strips(1), *LOW_BUS)
    outputs = {"lna": lna.x + 1.2, "mix": mix.x + 1.2}
    for mos, name in [(lna, "lna"), (mix, "mix")]:
        xs = mos.strips(1) + [outputs[name]]
        bus(core, top, mos.strips(1), *HIGH_BUS, left=min(xs) - VIA_W / 2, right=max(xs) + VIA_W / 2)
        drop(core, top, outputs[name], *HIGH_BUS)

    # One pgate bar under both copies, fed between them
    pgate = lna.x + lna.width + 0.6
    strap_below(core, top, lna, right=mix.gate(0)[0])
    bar = strap_below(core, top, mix)
    drop(core, top, pgate, bar[0], bar[1], "Metal1", "Metal3")
    bridge(core, top, sources["pgate"], pgate, PGATE_LINK)

    # Diodes and NMOS switches under their copies
    for mos, name, w, ng, sw in [(lna, "lna", 40.0, 8, 20.0), (mix, "mix", 11.0, 2, 10.0)]:
        output = outputs[name]
        diode = Mos(core, top, "nmos", output + 0.8, 0.0, w, 0.13, ng)
        switch = Mos(core, top, "nmos", diode.x + diode.width + 0.9, 0.0, sw, 0.13, int(sw // 5))
        gate = switch.x + switch.width + 0.6
        stack(core, top, diode, switch, output, gate)
        bst.append(gate)

    # vcas copy, three xmp_cas behind one source switch
    switch_cas = Mos(core, top, "pmos", switch_mix.x + switch_mix.width + 3.0, PMOS_Y, 8.0, 0.13, 2)
    cas = Mos(core, top, "pmos", switch_cas.x + switch_cas.width + 0.6, PMOS_Y, 192.0, 0.5, 48)
    to_supply(core, top, switch_cas)
    gate = switch_cas.x - 0.8
    rising.append((gate, strap_left(core, top, switch_cas, gate)))
    bus(core, top, switch_cas.strips(1) + cas.strips(0), *LOW_BUS)
    outputs["cas"] = cas.x + 1.2
    bus(core, top, cas.strips(1), *HIGH_BUS, left=outputs["cas"] - VIA_W / 2)
    drop(core, top, outputs["cas"], *HIGH_BUS)
    pcas = cas.x + cas.width + 0.6
    pmos_gate(core, top, cas, pcas)
    column(core, top, pcas, PCAS_LINK, PMOS_Y - BAR_LOW)
    bridge(core, top, sources["pcas"], pcas, PCAS_LINK)

    # Cascode stack of the copy, diode over diode over the switch
    output = outputs["cas"]
    upper = Mos(core, top, "nmos", output + 0.8, 0.0, 60.0, 0.13, 12)
    lower = Mos(core, top, "nmos", upper.x + upper.width + 0.9, 0.0, 120.0, 0.13, 24)
    switch = Mos(core, top, "nmos", lower.x + lower.width + 0.9, 0.0, 8.0, 0.13, 2)
    source, drain = nmos_buses(upper)
    bus(core, top, upper.strips(1), *drain, left=output - VIA_W / 2)
    bar = gate_strap(core, top, upper, left=output - VIA_W / 2)
    drop(core, top, output, *drain)
    drop(core, top, output, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, output, drain[0], bar[1])
    link = upper.x + upper.width + 0.3
    bus(core, top, upper.strips(0), *source, right=link + VIA_W / 2)
    bus(core, top, lower.strips(1), *drain, left=link - VIA_W / 2)
    drop(core, top, link, *source)
    drop(core, top, link, *drain)
    column(core, top, link, source[0], drain[1])
    bar = gate_strap(core, top, lower)
    diode = lower.strip(1)
    drop(core, top, diode, *drain)
    drop(core, top, diode, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, diode, drain[0], bar[1])
    gate = switch.x + switch.width + 0.6
    source_switch(core, top, lower, switch, gate)
    bst.append(gate)

    # vlo_cm copy, supply switch at the row end and xr_lo_f along x under it
    switch_lo = Mos(core, top, "pmos", pcas + 1.2, SWITCH_Y, 20.0, 0.13, 4)
    to_supply(core, top, switch_lo)
    well(core, top, switch_lo)

    # The vlo_cm copy draws about 0.5 mA while the boost lasts, 0.25 mA on
    # a shared strip of its switches, so their strips are widened to keep
    # under 1 mA/um although rules.py sees the boost off
    widen(core, top, switch_lo)
    nlo = switch_lo.x + switch_lo.width + 0.5
    gate = nlo + 1.2
    bus(core, top, switch_lo.strips(1), *LOW_BUS, right=nlo + WIDE / 2)
    drop(core, top, nlo, *LOW_BUS, width=WIDE)
    rising.append((gate, pmos_gate(core, top, switch_lo, gate)))
    core.rect(top, "pSD", switch_lna.x - 0.18, PMOS_Y - 0.3, switch_lo.x + switch_lo.width + 0.18, PMOS_Y + 4.3)

    start = nlo - 14.68
    core.place(top, core.device("rppd", w="4.5u", l="14.4u", b="0"), start, RESISTOR_Y, rotation=270)
    heads = (RESISTOR_Y - 4.4, RESISTOR_Y - 0.1)
    drop(core, top, nlo, *heads, "Metal1", "Metal3", width=WIDE)
    column(core, top, nlo, heads[0], LOW_BUS[1], width=WIDE)
    outputs["lo"] = start - 0.28
    drop(core, top, outputs["lo"], *heads, "Metal1", "Metal3", width=WIDE)

    # Sink copy, nine xmn_lo behind a switch, drain on the resistor's column
    output = outputs["lo"]
    vb_lo = output + 1.2
    sink = Mos(core, top, "nmos", vb_lo + 0.8, 0.0, 45.0, 0.13, 18)
    switch = Mos(core, top, "nmos", sink.x + sink.width + 0.9, 0.0, 20.0, 0.13, 4)
    widen(core, top, switch)
    source, drain = nmos_buses(sink)
    bus(core, top, sink.strips(1), *drain, left=output - WIDE / 2)
    drop(core, top, output, *drain, width=WIDE)
    bar = gate_strap(core, top, sink, left=vb_lo - PAIR / 2)
    drop(core, top, vb_lo, bar[0], bar[1], "Metal1", "Metal3")
    column(core, top, vb_lo, VB_LO_TRACK, bar[1])
    tap(core, top, vb_lo, VB_LO_TRACK)
    core.rect(top, "Metal2", sources["vb_lo"], VB_LO_TRACK, vb_lo + WIRE / 2, VB_LO_TRACK + TRACK)
    gate = switch.x + switch.width + 0.6
    source_switch(core, top, sink, switch, gate)
    bst.append(gate)
    end = gate + 2.0

    # Outputs down to the jogs of the switch and timer block
    for name, jog in [("lna", JOG_Y[3]), ("mix", JOG_Y[1]), ("cas", JOG_Y[4])]:
        x = outputs[name]
        column(core, top, x, jog, HIGH_BUS[1])
        tap(core, top, x, jog)
        core.rect(top, "Metal2", sources[name], jog, x + WIRE / 2, jog + TRACK)
    lo_jog = JOG_Y[2]
    column(core, top, output, lo_jog - 0.2, heads[1], width=WIDE)
    drop(core, top, output, lo_jog - 0.2, lo_jog + 0.6, width=WIDE)
    core.rect(top, "Metal2", sources["lo"], lo_jog - 0.2, output + WIDE / 2, lo_jog + 0.6)

    # Tracks of the boost logic, the switch gates rising from them
    for x, bar in rising:
        column(core, top, x, BST_N_TRACK, bar[1])
        bst_n.append(x)
    track(core, top, BST_I_TRACK, bst_i)
    track(core, top, BST_N_TRACK, bst_n)
    track(core, top, BST_TRACK, bst)

    # The boost currents return on the Metal4 rails, extended to the block end
    core.rect(top, "Metal4", sources["ground"] - 1.0, BACKBONE_Y, end, BACKBONE_Y + RAIL_W)
    core.via(top, "Metal2", "Metal4", end - 2.0, BACKBONE_Y + 0.17, end, BACKBONE_Y + 0.83)
    core.rect(top, "Metal4", sources["supply"] - 1.0, NTAP_Y + 0.1, end, NTAP_Y + 0.1 + RAIL_W)
    core.via(top, "Metal2", "Metal4", end - 2.0, NTAP_Y + 0.17, end, NTAP_Y + 0.83)
