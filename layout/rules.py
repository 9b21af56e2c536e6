# =============================================================================
# rules.py    latch-up ties, wide-metal spacing and current density
# =============================================================================
"""python3 layout/rules.py GDS [GDS ...]
python3 layout/rules.py density [--currents TABLE] [--out FOLDER] GDS [GDS ...]

Measures three of the kit's rules on drawn cells, apart from its DRC deck.
LU.b asks that every part of an N+ area outside an NWell lie within
20 um of a substrate tie, and the wide-metal rules set the space beside
wide lines. Each cell prints its largest distance to a tie and, for each
wide-metal rule, the least space found beside such a line.

density holds every net of each cell that carries current, or has a port,
to the average DC current density of the kit's technology LEF. The
currents come from a simulation that the script runs itself in FOLDER
(build/rules): the top's schematic at every corner of the configurations
and at ff_hot_high, once with each LO pin held high, each drawn cell
replaced by a copy that senses the current of every port and device. The
run starts from a supply ramp and lasts 40 us, since the LNA gate island
settles for microseconds, and the currents at its end must agree with
those at 30 us. They are written to FOLDER/currents.txt, and --currents
reads such a table in place of the simulation.

The whole metal of a net, the strips inside the PCells included, is cut
into a grid along its drawn edges, and a resistive solve with the kit's
sheet and cut resistances carries the current from the device terminals
to the landing of each port. A finger's current enters its drain and
source strips evenly by length, and a strip between two fingers takes both
fingers' current. The landing is where the outside wire meets the pin, a
square as wide as the pin shape at one end of its long side. The wiring
beyond the cell is not drawn, so each net is solved with the current
leaving at either end and judged at the worse. The layout's devices are
matched to the table's by their nets: labels name the ports, and the
devices then name the inner nets. The current that the solve brings to
each port must agree with the simulated one within 5 %. For every net the
report gives, on each metal, the cross-section of highest current per um
of width, and on each cut layer the most loaded cut with the cut count and
current of its junction, each against the LEF's limit at the scenario
and landing where it is highest. The fewest cuts of any junction is
printed and not judged.

Exit 1 where a rule or limit is broken, 2 where a file can't be read, the
devices don't match the table or the simulation fails."""

import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent import futures

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph, linalg

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

ACTIV, NSD, PSD, NWELL, GATPOLY = (1, 0), (7, 0), (14, 0), (31, 0), (5, 0)
TIE_DISTANCE_UM = 20.0

# name, layer, width above, run above, least space (um)
SPACING = [
    ("M1.e", "Metal1",    (8, 0),   0.30,  1.0, 0.22),
    ("M1.f", "Metal1",    (8, 0),  10.0,  10.0, 0.60),
    ("M2.e", "Metal2",    (10, 0),  0.39,  1.0, 0.24),
    ("M2.f", "Metal2",    (10, 0), 10.0,  10.0, 0.60),
    ("M3.e", "Metal3",    (30, 0),  0.39,  1.0, 0.24),
    ("M3.f", "Metal3",    (30, 0), 10.0,  10.0, 0.60),
    ("M4.e", "Metal4",    (50, 0),  0.39,  1.0, 0.24),
    ("M4.f", "Metal4",    (50, 0), 10.0,  10.0, 0.60),
    ("M5.e", "Metal5",    (67, 0),  0.39,  1.0, 0.24),
    ("M5.f", "Metal5",    (67, 0), 10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]

CIRCLE_POINTS = 256
DISTANCE_STEP_UM = 0.01


class LayoutError(Exception):
    """A layout that can't be read or measured."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read(path):
    """The layout and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def top_name(path):
    layout, cell = read(path)
    return cell.name


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# Tie distance
# -----------------------------------------------------------------------------

def disk(radius, dbu):
    """A polygon inside the disk of this radius (um), in database units.
    Its vertices sit on the circle, so a grown tie never reaches further
    than the true distance and the distance found is never too small."""
    scale = radius / dbu
    points = [db.Point(math.floor(scale * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       math.floor(scale * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(area, ties, radius, dbu):
    grown = ties.minkowski_sum(disk(radius, dbu)) + ties
    return (area - grown).is_empty()


def tie_distance(layout, cell):
    """Largest distance (um) from any part of an N+ area outside an
    NWell to a substrate tie, or None where there is no such area."""
    activ = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    pplus = region(layout, cell, PSD)
    gate = region(layout, cell, GATPOLY)
    nplus = activ - pplus - well - gate
    if nplus.is_empty():
        return None
    ties = (activ & pplus) - well
    if ties.is_empty():
        return math.inf

    dbu = layout.dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    if covered(nplus, ties, 0.0, dbu):
        return 0.0
    while high - low > DISTANCE_STEP_UM:
        middle = (low + high) / 2
        if covered(nplus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def least_space(layout, cell, layer, width, run, probe):
    """Least space (um) between a line wider than width and any other
    edge of the same layer that faces it over more than run, looked for
    up to probe. None where there is no such pair."""
    metal = region(layout, cell, layer)
    half = round(width / 2 / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    limit = round(probe / layout.dbu)

    # Unshielded, because the wide lines are a copy of part of the layer
    # and their own edges would otherwise hide every pair.
    pairs = metal.separation_check(
        wide, limit, False, db.Region.Euclidian, None,
        round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def measure(path):
    """Lines of the report for one GDS, and whether every rule holds."""
    layout, cell = read(path)
    lines, holds = [], True

    distance = tie_distance(layout, cell)
    if distance is None:
        lines.append(f"{cell.name} LU.b no N+ area outside an NWell")
    else:
        ok = distance <= TIE_DISTANCE_UM
        holds &= ok
        shown = "no substrate tie" if math.isinf(distance) else f"{distance:.2f} um"
        lines.append(f"{cell.name} LU.b largest distance to a tie {shown}, "
                     f"at most {TIE_DISTANCE_UM:g} um: {'pass' if ok else 'FAIL'}")

    for rule, metal, layer, width, run, space in SPACING:
        found = least_space(layout, cell, layer, width, run, 4 * space)
        if found is None:
            lines.append(f"{cell.name} {rule} {metal} no space under {4 * space:g} um "
                         f"beside a line wider than {width:g} um")
            continue
        ok = found >= space - 1e-6
        holds &= ok
        lines.append(f"{cell.name} {rule} {metal} least space {found:.3f} um beside a line "
                     f"wider than {width:g} um, at least {space:g} um: {'pass' if ok else 'FAIL'}")
    return lines, holds


# -----------------------------------------------------------------------------
# Current density: kit limits
# -----------------------------------------------------------------------------
# Average DC current density and resistance of each layer, from the kit's
# technology LEF (SG13G2 standard-cell technology LEF, LAYER sections,
# keywords DCCURRENTDENSITY AVERAGE, RESISTANCE RPERSQ and RESISTANCE).

# name, layer, ohm per square, mA per um
METALS = [
    ("Metal1",    (8, 0),   0.135,  1.0),
    ("Metal2",    (10, 0),  0.103,  2.0),
    ("Metal3",    (30, 0),  0.103,  2.0),
    ("Metal4",    (50, 0),  0.103,  2.0),
    ("Metal5",    (67, 0),  0.103,  2.0),
    ("TopMetal1", (126, 0), 0.021, 15.0),
]

# name, layer, metal below, metal above, ohm per cut, mA per cut
CUTS = [
    ("Via1",    (19, 0),  "Metal1", "Metal2",    20.0, 0.4),
    ("Via2",    (29, 0),  "Metal2", "Metal3",    20.0, 0.4),
    ("Via3",    (49, 0),  "Metal3", "Metal4",    20.0, 0.4),
    ("Via4",    (66, 0),  "Metal4", "Metal5",    20.0, 0.4),
    ("TopVia1", (125, 0), "Metal5", "TopMetal1",  4.0, 1.4),
]

CONT, POLY_RES = (6, 0), (128, 0)
PIN_PURPOSE, TEXT_PURPOSE = 2, 25

# The solver's grid follows every drawn edge and is split further where a
# piece is longer than this, so that current along a line is resolved.
GRID_STEP_UM = 1.0

# Port currents found by the solver must agree with the simulated ones
# within this share, or the layout's devices don't match the table's.
KIRCHHOFF_SHARE = 0.05
KIRCHHOFF_FLOOR_A = 2e-6

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
              "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim"}


class TableError(Exception):
    """A current table that can't be read."""


class SimulationError(Exception):
    """A simulation that failed or did not settle."""


# -----------------------------------------------------------------------------
# Current density: current table
# -----------------------------------------------------------------------------
# One line per scenario, cell and item:
#   SCENARIO CELL port NAME AMPERES
#   SCENARIO CELL nmos|pmos NAME AMPERES d=NET g=NET s=NET b=NET ng=FINGERS
#   SCENARIO CELL res NAME AMPERES p=NET n=NET
# A port's current flows into the cell, a MOS current into its drain and a
# resistor's into its p end.

DEVICE_FIELDS = {"nmos": ("d", "g", "s", "b", "ng"), "pmos": ("d", "g", "s", "b", "ng"),
                 "res": ("p", "n")}


def read_table(path):
    """{scenario: {cell: {"ports": {net: A}, "devices": {name: record}}}}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    table = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) < 5:
            raise TableError(f"{where}: expected at least five fields")
        scenario, cell, kind, name, text = fields[:5]
        try:
            current = float(text)
        except ValueError:
            raise TableError(f"{where}: {text!r} is not a current") from None
        if not math.isfinite(current):
            raise TableError(f"{where}: current {text!r} is not finite")
        entry = table.setdefault(scenario, {}).setdefault(cell, {"ports": {}, "devices": {}})

        if kind == "port":
            if len(fields) != 5:
                raise TableError(f"{where}: a port takes five fields")
            entry["ports"][name] = current
            continue
        if kind not in DEVICE_FIELDS:
            raise TableError(f"{where}: unknown kind {kind!r}")
        values = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
        if len(values) != len(fields) - 5 or set(values) != set(DEVICE_FIELDS[kind]):
            raise TableError(f"{where}: {kind} needs {' '.join(f + '=' for f in DEVICE_FIELDS[kind])}")
        record = {"kind": kind, "current": current, **values}
        if "ng" in record:
            try:
                record["ng"] = int(record["ng"])
            except ValueError:
                raise TableError(f"{where}: ng={values['ng']!r}") from None
            if record["ng"] < 1:
                raise TableError(f"{where}: ng={values['ng']!r}")
        entry["devices"][name] = record

    if not table:
        raise TableError(f"{path}: no currents")
    shapes = {scenario: {cell: (sorted(items["ports"]), sorted(items["devices"]))
                         for cell, items in cells.items()} for scenario, cells in table.items()}
    first = next(iter(shapes.values()))
    for scenario, shape in shapes.items():
        if shape != first:
            raise TableError(f"{path}: scenario {scenario} lists other cells, ports or devices")
    return table


def write_table(path, scenarios, note):
    """The inverse of read_table, with a note line on top."""
    lines = [f"# {note}", "# scenario cell kind name amperes [terminals]"]
    for scenario, cells in scenarios.items():
        for cell, items in cells.items():
            for port, current in items["ports"].items():
                lines.append(f"{scenario} {cell} port {port} {current:.6e}")
            for name, record in items["devices"].items():
                terminals = " ".join(f"{key}={record[key]}" for key in DEVICE_FIELDS[record["kind"]])
                lines.append(f"{scenario} {cell} {record['kind']} {name} {record['current']:.6e} {terminals}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Current density: nets of a drawn cell
# -----------------------------------------------------------------------------

class Wiring:
    """The nets of one drawn cell, its devices and their terminals."""

    def __init__(self, path):
        self.layout, self.cell = read(path)
        self.dbu = self.layout.dbu

        # Nets come from a flat copy, so that every net is one of the top
        # cell's. Devices and labels are read from the original.
        self.flat, flat_top = read(path)
        self.flat.flatten(flat_top.cell_index(), -1, True)
        layout, cell = self.flat, flat_top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(key, name):
            return self.l2n.make_layer(layout.layer(*key), name)

        self.metals = {name: layer(key, name) for name, key, _, _ in METALS}
        self.cuts = {name: layer(key, name) for name, key, *_ in CUTS}
        poly = layer(GATPOLY, "poly") - layer(POLY_RES, "poly_res")
        self.l2n.register(poly, "poly_wire")
        contact = layer(CONT, "cont")
        self.poly = poly

        # Poly joins gate straps and resistor heads, but not across a
        # resistor body. Diffusion is left out, so every MOS strip is a
        # terminal of its own.
        for region in list(self.metals.values()) + [poly]:
            self.l2n.connect(region)
        self.l2n.connect(poly, contact)
        self.l2n.connect(contact, self.metals["Metal1"])
        for name, _, below, above, _, _ in CUTS:
            self.l2n.connect(self.metals[below], self.cuts[name])
            self.l2n.connect(self.cuts[name], self.metals[above])
        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.by_id = {net.cluster_id: net for net in circuit.each_net()} if circuit else {}

        self.names = {}
        self.pins = {}
        self.label_nets()
        self.devices = self.find_devices()

    # --- nets --------------------------------------------------------------

    def net_at(self, metal, point):
        net = self.l2n.probe_net(self.metals[metal], point)
        return None if net is None else net.cluster_id

    def label_nets(self):
        """Names from the top cell's own labels, pins from its pin shapes."""
        layout, cell = self.layout, self.cell
        for metal, (number, _), _, _ in METALS:
            index = layout.find_layer(number, TEXT_PURPOSE)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                name = shape.text_string
                net = self.net_at(metal, shape.text_pos)
                if net is None:
                    raise LayoutError(f"{cell.name}: label {name} lies on no {metal}")
                if self.names.get(net, name) != name:
                    raise LayoutError(f"{cell.name}: labels {self.names[net]} and {name} on one net")
                if name in self.names.values() and self.names.get(net) != name:
                    raise LayoutError(f"{cell.name}: label {name} on two nets")
                self.names[net] = name
                self.pins.setdefault(net, [])
                pins = layout.find_layer(number, PIN_PURPOSE)
                if pins is not None:
                    for pin in cell.shapes(pins).each_touching(db.Box(shape.text_pos, shape.text_pos)):
                        if pin.is_box() or pin.is_polygon():
                            self.pins[net].append((metal, pin.polygon.bbox()))
                if not self.pins[net]:
                    self.pins[net].append((metal, db.Box(shape.text_pos, shape.text_pos)))

    def region(self, net, layer):
        return self.l2n.shapes_of_net(self.by_id[net], layer, True)

    def nets(self):
        return list(self.by_id)

    # --- devices ------------------------------------------------------------

    def find_devices(self):
        """Every MOS and resistor placed in the top cell, with the net and
        share of each of its terminals."""
        devices, kinds = [], {}
        for instance in self.cell.each_inst():
            child = instance.cell
            if child.cell_index() not in kinds:
                kinds[child.cell_index()] = self.device_kind(child)
            kind = kinds[child.cell_index()]
            if kind is None:
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                devices.append(self.place_device(child.name, kind, trans))
        return devices

    def local(self, cell, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def device_kind(self, cell):
        """('mos', type, strips, fingers) or ('res', None, heads, 0), each
        strip or head as (box, fingers beside it), or None for a tie, a
        capacitor or any other cell."""
        activ, poly = self.local(cell, ACTIV), self.local(cell, GATPOLY)
        metal1 = self.local(cell, METALS[0][1])
        gates = activ & poly
        if not gates.is_empty():
            diffusion = activ - poly
            kind = "pmos" if not (activ & self.local(cell, PSD)).is_empty() else "nmos"
            strips = []
            for strip in metal1.each():
                over = diffusion.interacting(db.Region(strip))
                if over.is_empty():
                    continue
                fingers = gates.interacting(over.sized(1)).count()
                strips.append((strip.bbox(), fingers))
            return ("mos", kind, strips, gates.count())
        if not self.local(cell, POLY_RES).is_empty():
            heads = [(head.bbox(), 0) for head in metal1.each()]
            return ("res", None, heads, 0)
        return None

    def place_device(self, name, kind, trans):
        role, model, strips, fingers = kind
        placed = []
        for box, served in strips:
            box = box.transformed(trans)
            net = self.net_at("Metal1", box.center())
            if net is None:
                raise LayoutError(f"{self.cell.name}: a terminal of {name} lies on no net")
            placed.append((box, served, net))
        gate = None
        if role == "mos":
            gate = self.gate_net(trans, name)
        return {"cell": name, "role": role, "model": model, "strips": placed,
                "gate": gate, "fingers": fingers, "at": trans.disp}

    def gate_net(self, trans, name):
        child = self.layout.cell(name)
        gates = self.local(child, ACTIV) & self.local(child, GATPOLY)
        polygon = next(gates.each()).transformed(trans)
        net = self.l2n.probe_net(self.poly, polygon.bbox().center())
        return None if net is None else net.cluster_id


# -----------------------------------------------------------------------------
# Current density: devices of the layout against the table
# -----------------------------------------------------------------------------

def match_devices(wiring, records):
    """Net names, device groups and layout terminals. The inner nets are
    named from the table's devices, and each terminal is given as (box,
    net, group, fingers beside it, role). Parallel devices of the table
    that share every net form one group."""
    groups = {}
    for name, record in records.items():
        if record["kind"] == "res":
            key = ("res", frozenset((record["p"], record["n"])))
        else:
            key = (record["kind"], record["g"], frozenset((record["d"], record["s"])))
        group = groups.setdefault(key, {"names": [], "fingers": 0, "records": []})
        group["names"].append(name)
        group["fingers"] += record.get("ng", 1)
        group["records"].append(record)

    names = dict(wiring.names)
    used = set(names.values())
    placed = []
    for device in wiring.devices:
        # A device with every strip on one net (a dummy) takes no current.
        nets = {net for _, _, net in device["strips"]}
        if len(nets) == 1:
            continue
        if device["role"] == "mos" and len(nets) != 2:
            raise LayoutError(f"{wiring.cell.name}: {device['cell']} at {device['at']} has "
                              f"{len(nets)} source/drain nets")
        placed.append(device)

    def candidates(device):
        terminals = sorted({net for _, _, net in device["strips"]})
        found = []
        for key in groups:
            if device["role"] == "res":
                if key[0] != "res":
                    continue
                wanted = [(terminals, sorted(key[1]))]
            else:
                if key[0] != device["model"]:
                    continue
                wanted = [([device["gate"]], [key[1]]), (terminals, sorted(key[2]))]
            mapping, fits = {}, True
            for layout_nets, table_nets in wanted:
                if len(layout_nets) != len(table_nets):
                    fits = False
                    break
                options = []
                for order in ([table_nets] if len(table_nets) == 1 else
                              [table_nets, table_nets[::-1]]):
                    trial = dict(mapping)
                    for net, table_net in zip(layout_nets, order):
                        known = names.get(net)
                        if known is not None and known != table_net:
                            break
                        if known is None and (table_net in used or trial.get(net, table_net) != table_net):
                            break
                        trial[net] = table_net
                    else:
                        options.append(trial)
                if not options:
                    fits = False
                    break
                mapping = options[0] if len(options) == 1 else {
                    net: value for net, value in options[0].items()
                    if all(option.get(net) == value for option in options)}
            if fits:
                found.append((key, mapping))
        return found

    # Nets without a label take the table's name once every device that
    # could reach them agrees on it.
    changed = True
    while changed:
        changed = False
        for device in placed:
            found = candidates(device)
            if not found:
                continue
            agreed = dict(found[0][1])
            for _, mapping in found[1:]:
                agreed = {net: value for net, value in agreed.items() if mapping.get(net) == value}
            for net, value in agreed.items():
                if net not in names and value not in used:
                    names[net] = value
                    used.add(value)
                    changed = True

    fingers, terminals = {}, []
    for device in placed:
        found = candidates(device)
        keys = {key for key, mapping in found
                if all(names.get(net) == value for net, value in mapping.items())}
        if len(keys) != 1:
            raise LayoutError(f"{wiring.cell.name}: {device['cell']} at {device['at']} matches "
                              f"{len(keys)} devices of the table")
        key = keys.pop()
        fingers[key] = fingers.get(key, 0) + (device["fingers"] if device["role"] == "mos" else 1)
        for box, served, net in device["strips"]:
            terminals.append((box, net, key, served, device["role"]))

    for key, group in groups.items():
        if len(key[-1]) == 1:
            continue
        if fingers.get(key, 0) != group["fingers"]:
            raise LayoutError(f"{wiring.cell.name}: {'/'.join(group['names'])} has {group['fingers']} "
                              f"fingers in the table and {fingers.get(key, 0)} drawn")
    return names, groups, terminals


def injections(names, groups, terminals, records):
    """Current of each layout terminal flowing into its net (A), for one
    scenario's device records. A MOS strip between two fingers carries two
    fingers' current, one at the end of a row carries one."""
    result = []
    for box, net, key, served, role in terminals:
        group = groups[key]
        end = "p" if role == "res" else "d"
        drain = group["records"][0][end]
        total = sum(records[name]["current"] * (1 if records[name][end] == drain else -1)
                    for name in group["names"])
        name = names[net]
        if role == "res":
            sign = -1.0 if name == drain else 1.0
            result.append((box, net, sign * total))
            continue
        sign = -1.0 if name == drain else 1.0
        result.append((box, net, sign * total * served / group["fingers"]))
    return result


# -----------------------------------------------------------------------------
# Current density: resistive solve of one net
# -----------------------------------------------------------------------------

def landings(box):
    """The squares at both ends of a pin shape's long side, as wide as the
    pin. A square pin, or a label without one, is its own landing."""
    short = min(box.width(), box.height())
    if box.width() > box.height():
        ends = [db.Box(box.left, box.bottom, box.left + short, box.top),
                db.Box(box.right - short, box.bottom, box.right, box.top)]
    elif box.height() > box.width():
        ends = [db.Box(box.left, box.bottom, box.right, box.bottom + short),
                db.Box(box.left, box.top - short, box.right, box.top)]
    else:
        ends = [box]
    return ends


def exits(pins):
    """The ways a net's current can leave, each as its name and the
    (metal, landing) of every pin. A long pin gives its two ends, and
    every long pin of the net takes the same end in one way."""
    ends = [(metal, landings(pin), pin.width() > pin.height()) for metal, pin in pins]
    if all(len(found) == 1 for _, found, _ in ends):
        return [("", [(metal, found[0]) for metal, found, _ in ends])]
    across = next(wide for _, found, wide in ends if len(found) == 2)
    return [(side, [(metal, found[min(k, len(found) - 1)]) for metal, found, _ in ends])
            for k, side in enumerate(("left", "right") if across else ("bottom", "top"))]


def coordinates(values, low, high, step):
    """Sorted grid lines through every value, no gap wider than step."""
    values = sorted(set(round(v) for v in values if low <= v <= high) | {low, high})
    lines = [values[0]]
    for value in values[1:]:
        gap = value - lines[-1]
        if gap > step:
            parts = math.ceil(gap / step)
            lines += [lines[-1] + round(gap * k / parts) for k in range(1, parts)]
        lines.append(value)
    return lines


def junction_groups(overlaps, centres):
    """Index of the overlap of the two metals that holds each cut, so that
    the cuts of one overlap count as one junction."""
    groups = np.full(len(centres), -1)
    if not overlaps:
        return groups
    boxes = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in overlaps])
    points = np.array([[c.x, c.y] for c in centres])
    for k, (x, y) in enumerate(points):
        hits = np.nonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))[0]
        for hit in hits:
            if len(hits) == 1 or overlaps[hit].inside(centres[k]):
                groups[k] = hit
                break
    return groups


class Mesh:
    """Grid cells of one net on every metal and the cuts between them."""

    def __init__(self, wiring, net, terminals):
        self.wiring = wiring
        dbu = wiring.dbu
        self.layers, self.size = {}, 0
        cuts = {name: list(wiring.region(net, wiring.cuts[name]).each()) for name, *_ in CUTS}
        strips = [box for box, terminal_net, *_ in terminals if terminal_net == net]
        step = round(GRID_STEP_UM / dbu)

        for name, _, sheet, _ in METALS:
            region = wiring.region(net, wiring.metals[name]).merged()
            if region.is_empty():
                continue
            box = region.bbox()
            xs, ys = [], []
            for polygon in region.each():
                for edge in polygon.each_edge():
                    xs.append(edge.p1.x)
                    ys.append(edge.p1.y)
            for cut, _, below, above, _, _ in CUTS:
                if name in (below, above):
                    for polygon in cuts[cut]:
                        edge = polygon.bbox()
                        xs += [edge.left, edge.right]
                        ys += [edge.bottom, edge.top]
            if name == "Metal1":
                for strip in strips:
                    xs += [strip.left, strip.right]
                    ys += [strip.bottom, strip.top]
            for pin_metal, pin in wiring.pins.get(net, []):
                if pin_metal == name:
                    for landing in landings(pin):
                        xs += [landing.left, landing.right]
                        ys += [landing.bottom, landing.top]
            xs = np.array(coordinates(xs, box.left, box.right, step))
            ys = np.array(coordinates(ys, box.bottom, box.top, step))

            inside = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
            for polygon in region.each():
                for piece in polygon.decompose_trapezoids():
                    part = piece.bbox()
                    i1, i2 = np.searchsorted(xs, [part.left, part.right])
                    j1, j2 = np.searchsorted(ys, [part.bottom, part.top])
                    inside[i1:i2, j1:j2] = True
            ids = -np.ones(inside.shape, dtype=np.int64)
            count = int(inside.sum())
            ids[inside] = np.arange(self.size, self.size + count)
            self.size += count
            self.layers[name] = {"xs": xs, "ys": ys, "ids": ids, "sheet": sheet}

        rows, columns, values = [], [], []
        self.faces = {}
        for name, layer in self.layers.items():
            xs, ys, ids, sheet = layer["xs"], layer["ys"], layer["ids"], layer["sheet"]
            dx, dy = np.diff(xs) * dbu, np.diff(ys) * dbu
            faces = []
            for axis in (0, 1):
                a = ids[:-1, :] if axis == 0 else ids[:, :-1]
                b = ids[1:, :] if axis == 0 else ids[:, 1:]
                both = (a >= 0) & (b >= 0)
                i, j = np.nonzero(both)
                if axis == 0:
                    length = dy[j]
                    distance = (dx[i] + dx[i + 1]) / 2
                else:
                    length = dx[i]
                    distance = (dy[j] + dy[j + 1]) / 2
                conductance = length / distance / sheet
                rows.append(a[both])
                columns.append(b[both])
                values.append(conductance)
                faces.append({"a": a[both], "b": b[both], "g": conductance, "length": length,
                              "line": i if axis == 0 else j, "along": j if axis == 0 else i,
                              "axis": axis})
            self.faces[name] = faces

        self.junctions = {}
        for cut, _, below, above, resistance, _ in CUTS:
            if below not in self.layers or above not in self.layers or not cuts[cut]:
                continue
            low, high, centres = [], [], []
            for polygon in cuts[cut]:
                centre = polygon.bbox().center()
                low.append(self.cell(below, centre))
                high.append(self.cell(above, centre))
                centres.append(centre)
            low, high = np.array(low), np.array(high)
            if (low < 0).any() or (high < 0).any():
                raise LayoutError(f"{wiring.cell.name}: a {cut} cut of {self.label(net)} lacks metal")
            rows.append(low)
            columns.append(high)
            values.append(np.full(len(low), 1.0 / resistance))
            both = (wiring.region(net, wiring.metals[below]) & wiring.region(net, wiring.metals[above])).merged()
            self.junctions[cut] = {"low": low, "high": high, "g": 1.0 / resistance,
                                   "group": junction_groups(list(both.each()), centres)}

        if self.size == 0:
            self.matrix = None
            return
        row = np.concatenate(rows) if rows else np.zeros(0, dtype=np.int64)
        column = np.concatenate(columns) if columns else np.zeros(0, dtype=np.int64)
        value = np.concatenate(values) if values else np.zeros(0)
        adjacency = sparse.coo_matrix((value, (row, column)), shape=(self.size, self.size)).tocsr()
        adjacency = adjacency + adjacency.T
        self.matrix = (sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency).tocsc()
        self.parts = csgraph.connected_components(adjacency, directed=False)[1]

    def label(self, net):
        return self.wiring.names.get(net, f"net {net}")

    def cell(self, metal, point):
        layer = self.layers[metal]
        i = np.searchsorted(layer["xs"], point.x, side="right") - 1
        j = np.searchsorted(layer["ys"], point.y, side="right") - 1
        if i < 0 or j < 0 or i >= layer["ids"].shape[0] or j >= layer["ids"].shape[1]:
            return -1
        return int(layer["ids"][i, j])

    def cells_in(self, metal, box):
        layer = self.layers.get(metal)
        if layer is None:
            return np.zeros(0, dtype=np.int64)
        xs, ys = layer["xs"], layer["ys"]
        cx, cy = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
        i = np.nonzero((cx > box.left) & (cx < box.right))[0]
        j = np.nonzero((cy > box.bottom) & (cy < box.top))[0]
        ids = layer["ids"][np.ix_(i, j)].ravel()
        return ids[ids >= 0]

    def share(self, metal, box):
        """Cells under a box and the part of the box's area in each."""
        layer = self.layers.get(metal)
        if layer is None:
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        xs, ys = layer["xs"], layer["ys"]
        across = np.clip(np.minimum(xs[1:], box.right) - np.maximum(xs[:-1], box.left), 0, None)
        along = np.clip(np.minimum(ys[1:], box.top) - np.maximum(ys[:-1], box.bottom), 0, None)
        area = np.outer(across, along).astype(float)
        inside = (layer["ids"] >= 0) & (area > 0)
        if not inside.any():
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        return layer["ids"][inside], area[inside] / area[inside].sum()

    def solve(self, sources, net, exit):
        """Node voltages for each column of sources (A into each cell),
        the landings of exit held at zero, and the current that leaves
        through them. A part of the net without a landing is held at its
        largest source, which must then take no current of its own."""
        fixed = np.zeros(self.size, dtype=bool)
        for metal, landing in exit:
            cells = self.cells_in(metal, landing)
            if len(cells) == 0:
                cell = self.cell(metal, landing.center())
                cells = np.array([cell]) if cell >= 0 else cells
            fixed[cells] = True
        pinned = fixed.copy()
        for part in np.unique(self.parts):
            members = self.parts == part
            if fixed[members].any():
                continue
            load = np.abs(sources[members]).sum(axis=1)
            if load.max() == 0:
                fixed[np.nonzero(members)[0][0]] = True
                continue
            anchor = np.nonzero(members)[0][np.argmax(load)]
            fixed[anchor] = True
            left = np.abs(sources[members].sum(axis=0))
            throughput = np.abs(sources[members]).sum(axis=0) / 2
            if (left > KIRCHHOFF_SHARE * throughput + KIRCHHOFF_FLOOR_A).any():
                raise LayoutError(f"{self.wiring.cell.name}: {self.label(net)} has a part without a landing "
                                  f"whose terminals don't balance ({left.max() * 1e3:.3f} mA)")
        free = ~fixed
        voltages = np.zeros_like(sources)
        if free.any():
            solver = linalg.factorized(self.matrix[free][:, free].tocsc())
            for column in range(sources.shape[1]):
                voltages[free, column] = solver(sources[free, column])
        port_current = ((self.matrix @ voltages) - sources)[pinned].sum(axis=0)
        return voltages, port_current

    def sections(self, voltages):
        """Every cross-section of every metal: an unbroken run of faces on
        one grid line. Each is given as its metal, the axis it cuts across
        ("x" for a line of constant x), the line's place and the run's ends
        along the other axis (um), its width (um) and the current through it
        at each column of voltages (A)."""
        dbu = self.wiring.dbu
        found = []
        for name, faces in self.faces.items():
            layer = self.layers[name]
            for face in faces:
                if len(face["a"]) == 0:
                    continue
                currents = np.abs(face["g"][:, None] * (voltages[face["a"]] - voltages[face["b"]]))
                order = np.lexsort((face["along"], face["line"]))
                line, along = face["line"][order], face["along"][order]
                start = np.ones(len(order), dtype=bool)
                start[1:] = (line[1:] != line[:-1]) | (along[1:] != along[:-1] + 1)
                run = np.cumsum(start) - 1
                width = np.bincount(run, weights=face["length"][order])
                current = np.stack([np.bincount(run, weights=currents[order, column])
                                    for column in range(voltages.shape[1])], axis=1)
                lines, other = (layer["xs"], layer["ys"]) if face["axis"] == 0 else (layer["ys"], layer["xs"])
                first = np.nonzero(start)[0]
                last = np.append(first[1:], len(order)) - 1
                for k in range(len(first)):
                    found.append({"metal": name, "across": "xy"[face["axis"]],
                                  "at": lines[line[first[k]] + 1] * dbu,
                                  "from": other[along[first[k]]] * dbu,
                                  "to": other[along[last[k]] + 1] * dbu,
                                  "width": width[k], "current": current[k]})
        return found

    def densities(self, voltages):
        """Per metal: the cross-section of highest current per width as
        (width um, current A, column of voltages). Per cut layer: the most
        loaded cut as (cuts of its junction, current of the junction A,
        current of the cut A, column) and the fewest cuts of any junction."""
        metals = {}
        for section in self.sections(voltages):
            column = int(np.argmax(section["current"]))
            current, width = section["current"][column], section["width"]
            best = metals.get(section["metal"])
            if best is None or current / width > best[1] / best[0]:
                metals[section["metal"]] = (width, current, column)
        cuts = {}
        for name, junction in self.junctions.items():
            currents = np.abs(junction["g"] * (voltages[junction["low"]] - voltages[junction["high"]]))
            group = junction["group"]
            valid = group >= 0
            counts = np.bincount(group[valid])
            present = counts > 0
            if not valid.all():
                raise LayoutError(f"{self.wiring.cell.name}: {name} cuts outside both metals")
            best = None
            for column in range(voltages.shape[1]):
                totals = np.bincount(group, weights=currents[:, column], minlength=len(counts))
                k = int(np.argmax(currents[:, column]))
                if best is None or currents[k, column] > best[2]:
                    best = (int(counts[group[k]]), totals[group[k]], currents[k, column], column)
            cuts[name] = best + (int(counts[present].min()),)
        return metals, cuts


# -----------------------------------------------------------------------------
# Current density: report
# -----------------------------------------------------------------------------

def solved_nets(path, table):
    """Each net of one GDS that carries current or has a port, as its name,
    its mesh, the current into each grid cell at each scenario, the node
    voltages and the name of each column of voltages. The columns run over
    the scenarios of the table, once for each exit of the net. The current that leaves through the landings must be that of
    the port, or the layout's devices don't match the table's."""
    wiring = Wiring(path)
    name = wiring.cell.name
    scenarios = list(table)
    if name not in table[scenarios[0]]:
        raise TableError(f"the current table has no cell {name}")
    first = table[scenarios[0]][name]
    names, groups, terminals = match_devices(wiring, first["devices"])
    wiring.names = names

    sources_of = [injections(names, groups, terminals, table[s][name]["devices"]) for s in scenarios]
    for net in sorted(wiring.nets(), key=lambda net: names.get(net, "~")):
        if not any(terminal_net == net for _, terminal_net, _ in sources_of[0]) and net not in wiring.pins:
            continue
        label = names.get(net)
        if label is None:
            raise LayoutError(f"{name}: a net with device terminals matches no net of the table")
        if net in wiring.pins and label not in first["ports"]:
            raise TableError(f"the current table has no port {label} of {name}")
        mesh = Mesh(wiring, net, terminals)
        if mesh.matrix is None:
            continue

        # terminal currents, spread by area
        sources = np.zeros((mesh.size, len(scenarios)))
        for column, injected in enumerate(sources_of):
            for box, terminal_net, current in injected:
                if terminal_net != net:
                    continue
                cells, weights = mesh.share("Metal1", box)
                if len(cells) == 0:
                    raise LayoutError(f"{name}: a terminal of {label} has no Metal1 in the grid")
                np.add.at(sources[:, column], cells, current * weights)

        # one solve for each exit
        columns, voltages = [], []
        for side, exit in exits(wiring.pins.get(net, [])):
            solved, port_current = mesh.solve(sources, net, exit)
            if label in first["ports"]:
                wanted = np.array([table[s][name]["ports"][label] for s in scenarios])
                wrong = np.abs(port_current - wanted) > KIRCHHOFF_SHARE * np.abs(wanted) + KIRCHHOFF_FLOOR_A
                if wrong.any():
                    k = int(np.argmax(np.abs(port_current - wanted)))
                    raise LayoutError(f"{name}: {label} takes {port_current[k] * 1e3:.3f} mA through its "
                                      f"terminals and {wanted[k] * 1e3:.3f} mA at its port ({scenarios[k]})")
            voltages.append(solved)
            columns += [f"{scenario}, landing of {label} at the {side} end" if side else scenario
                        for scenario in scenarios]
        yield label, mesh, sources, np.hstack(voltages), columns


def density(path, table):
    """Lines of the density report for one GDS, whether every limit holds,
    and the least margin to a limit as (share, line)."""
    name = top_name(path)
    lines, holds, least = [], True, None
    for label, mesh, sources, voltages, scenarios in solved_nets(path, table):
        metals, cuts = mesh.densities(voltages)
        if not np.abs(sources).any():
            fewest = ", ".join(f"{cut} {entry[-1]}" for cut, entry in cuts.items()) or "no cuts"
            lines.append(f"{name} {label} no DC current (fewest cuts of a junction: {fewest})")
            continue
        limits = {metal: limit for metal, _, _, limit in METALS}
        for metal, (width, current, column) in metals.items():
            value = current * 1e3 / width
            ok = value <= limits[metal] * (1 + 1e-9)
            holds &= ok
            line = (f"{name} {label} {metal} width {width:.3f} um, {current * 1e3:.3f} mA at "
                    f"{scenarios[column]}, {value:.2f} mA/um, at most {limits[metal]:g} mA/um: "
                    f"{'pass' if ok else 'FAIL'}")
            lines.append(line)
            share = 1 - value / limits[metal]
            if least is None or share < least[0]:
                least = (share, line)
        cut_limits = {cut: limit for cut, *_, limit in CUTS}
        for cut, (count, current, most, column, fewest) in cuts.items():
            value = most * 1e3
            ok = value <= cut_limits[cut] * (1 + 1e-9)
            holds &= ok
            line = (f"{name} {label} {cut} {count} cuts, {current * 1e3:.3f} mA at {scenarios[column]}, "
                    f"{value:.3f} mA in its most loaded cut, at most {cut_limits[cut]:g} mA: "
                    f"{'pass' if ok else 'FAIL'} (fewest cuts of a junction {fewest})")
            lines.append(line)
            share = 1 - value / cut_limits[cut]
            if least is None or share < least[0]:
                least = (share, line)
    if least is not None:
        lines.append(f"{name} least margin {100 * least[0]:.0f} % of the limit: {least[1].split(':')[0]}")
    return lines, holds, least


# -----------------------------------------------------------------------------
# Current density: simulation
# -----------------------------------------------------------------------------
# The whole top runs from its schematic, so every drawn cell sees the bias,
# loads and supply that the receiver gives it. Each drawn cell is replaced by
# a copy that senses the current at each port and at each device, and the
# top is placed once with the LO held in each static state.

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "nevrflx"
FIXTURE = "benches/fixture.spice"
CORNER_FILES = ["signoff/nevrflx.limits.toml", "benches/crossings.toml"]

# ff at 85 C with bcs passives and the high supply is not among the
# crossings, and it can draw the most current.
OWN_CORNERS = [
    {"name": "ff_hot_high", "process": "ff", "vdd": 1.26, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]

LO_STATES   = {"lo_p": 1, "lo_n": -1}        # LO pin held high
SUPPLY_RAMP = 100e-9
ENABLE_AT   = 300e-9
STOP        = 40e-6
SETTLED_AT  = 30e-6
SETTLED     = 2e-3                           # share between SETTLED_AT and STOP
SETTLED_FLOOR_A = 1e-7
RUN_SECONDS = 120
RUNS_AT_ONCE = 2                             # one thread each

# Each port of the top and what the fixture hangs on it.
TOP_PORTS = {
    "rf_p": "rf_p_{state}", "rf_n": "rf_n_{state}",
    "lo_p": "lo_p_{state}", "lo_n": "lo_n_{state}",
    "if_p": "if_p_{state}", "if_n": "if_n_{state}",
    "en": "en", "vdd": "vdd", "vss": "0",
}


def netlist_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip() if "$" in line else line.rstrip()
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(folder):
    """{name: (file, ports, body lines)} of every .subckt in folder."""
    found = {}
    for file in sorted(os.listdir(folder)):
        if not file.endswith(".spice"):
            continue
        with open(os.path.join(folder, file)) as handle:
            lines = netlist_lines(handle.read())
        current = None
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1].lower(), file, ports, [])
            elif keyword == ".ends" and current:
                found[current[0]] = current[1:]
                current = None
            elif current:
                current[3].append(line)
    return found


def instance(line):
    """(name, nodes, model, parameters) of an X line, or None."""
    fields = line.split()
    if not fields[0].lower().startswith("x"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return fields[0].lower(), positional[:-1], positional[-1].lower(), parameters


def paths(circuits, top, cells):
    """Instance path of every drawn cell below top, as {cell: [path, ...]}."""
    found = {cell: [] for cell in cells}

    def walk(name, path):
        for line in circuits[name][2]:
            parsed = instance(line)
            if parsed is None:
                continue
            child = parsed[2]
            if child in found:
                found[child].append(path + [parsed[0]])
            elif child in circuits:
                walk(child, path + [parsed[0]])

    walk(top, [])
    return found


def sensed(cell, ports, body):
    """The cell with a 0 V source at each port and each device; also the
    table records of its devices as {name: record without current}."""
    inner, devices = [], {}
    for line in body:
        parsed = instance(line)
        if parsed is None:
            inner.append(line)
            continue
        name, nodes, model, parameters = parsed
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise SimulationError(f"{cell}: {name} has {len(nodes)} nodes")
            drain = nodes[0]
            inner.append(f"vdev_{name} {drain} {drain}__{name} 0")
            inner.append(" ".join([name, f"{drain}__{name}"] + nodes[1:] + [model]
                                  + [f"{k}={v}" for k, v in parameters.items()]))
            ng = int(float(parameters.get("ng", "1")))
            devices[name] = {"kind": MOS_MODELS[model], "d": nodes[0].lower(), "g": nodes[1].lower(),
                             "s": nodes[2].lower(), "b": nodes[3].lower(), "ng": ng}
        elif model in RESISTOR_MODELS:
            end = nodes[0]
            inner.append(f"vdev_{name} {end} {end}__{name} 0")
            inner.append(" ".join([name, f"{end}__{name}"] + nodes[1:] + [model]
                                  + [f"{k}={v}" for k, v in parameters.items()]))
            devices[name] = {"kind": "res", "p": nodes[0].lower(), "n": nodes[1].lower()}
        elif model in CAPACITOR_MODELS:
            inner.append(line)
        else:
            raise SimulationError(f"{cell}: no current can be sensed in {name} ({model})")

    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"vport_{port} {port} {port}__in 0" for port in ports]
    lines += [f"xsensed {' '.join(port + '__in' for port in ports)} {cell}__sensed", f".ends {cell}",
              f".subckt {cell}__sensed {' '.join(ports)}"] + inner + [f".ends {cell}__sensed"]
    return lines, devices


def corners():
    """Every corner of the configurations, and the script's own."""
    found = {}
    for file in CORNER_FILES:
        try:
            with open(os.path.join(ROOT, file), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimulationError(f"{file}: {error}") from error
        for corner in data.get("corner", []):
            found.setdefault(corner["name"], corner)
    for corner in OWN_CORNERS:
        found.setdefault(corner["name"], corner)
    return list(found.values())


def deck(corner, cells, circuits, where):
    """The deck of one corner and the vectors that it prints, as
    (text, {vector: (cell, kind, name)})."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    lines = [f"* rules.py density: DC currents of the drawn cells at {corner['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
             ".options num_threads=1 method=gear reltol=1e-4"]

    leaves = {circuits[cell][0] for cell in cells}
    for file in sorted({entry[0] for entry in circuits.values()} - leaves):
        lines.append(f".include {os.path.join(ROOT, 'circuits', file)}")
    lines.append(f".include {os.path.join(ROOT, FIXTURE)}")
    for cell in cells:
        lines += sensed(cell, circuits[cell][1], circuits[cell][2])[0]

    lines += [f"vsup vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})",
              f"vctl ctl 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 100e-12:g} 1)",
              "xen ctl vdd en en_source"]
    vectors = {}
    located = paths(circuits, TOP, cells)
    for state, sign in LO_STATES.items():
        nodes = []
        for port in circuits[TOP][1]:
            if port not in TOP_PORTS:
                raise SimulationError(f"{TOP} has a port {port} that the fixture can't drive")
            nodes.append(TOP_PORTS[port].format(state=state))
        lines += [f"xbal_{state} 0 0 rf_p_{state} rf_n_{state} balun",
                  f"xlo_{state} lo_p_{state} lo_n_{state} lo_static state={sign}",
                  f"xload_{state} if_p_{state} if_n_{state} if_load",
                  f"xtop_{state} {' '.join(nodes)} {TOP}"]
        for cell in cells:
            if len(located[cell]) != 1:
                raise SimulationError(f"{TOP} holds {len(located[cell])} instances of {cell}")
            path = ".".join([f"xtop_{state}"] + located[cell][0])
            for port in circuits[cell][1]:
                vectors[f"v.{path}.vport_{port.lower()}#branch"] = (state, cell, "port", port.lower())
            for name in sensed(cell, circuits[cell][1], circuits[cell][2])[1]:
                vectors[f"v.{path}.xsensed.vdev_{name}#branch"] = (state, cell, "device", name)

    lines += [".control", f"tran 200n {STOP:g}", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"wrdata {where} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def simulate(cells, folder):
    """Scenarios of the table, simulated at every corner in folder."""
    circuits = subcircuits(os.path.join(ROOT, "circuits"))
    for cell in cells + [TOP]:
        if cell not in circuits:
            raise SimulationError(f"no schematic of {cell} under circuits/")
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    try:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    except OSError as error:
        raise SimulationError(f"{spiceinit}: {error.strerror}") from error

    records = {cell: sensed(cell, circuits[cell][1], circuits[cell][2])[1] for cell in cells}
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    scenarios = {}
    decks = []
    for corner in corners():
        name = corner["name"]
        text, vectors = deck(corner, cells, circuits, f"{name}.dat")
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        decks.append((name, vectors))

    def run(name):
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=RUN_SECONDS)
        except (OSError, subprocess.TimeoutExpired) as error:
            return f"ngspice at {name}: {error}"
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        return None if done.returncode == 0 else f"ngspice at {name} failed, see {folder}/{name}.log"

    with futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        failures = list(pool.map(run, [name for name, _ in decks]))
    for failure in failures:
        if failure:
            raise SimulationError(failure)

    for name, vectors in decks:
        values = settled(os.path.join(folder, f"{name}.dat"), list(vectors), name)

        for state in LO_STATES:
            cells_of = scenarios.setdefault(f"{name}/{state}", {})
            for vector, (vector_state, cell, kind, item) in vectors.items():
                if vector_state != state:
                    continue
                entry = cells_of.setdefault(cell, {"ports": {}, "devices": {}})
                if kind == "port":
                    entry["ports"][item] = values[vector]
                else:
                    entry["devices"][item] = dict(records[cell][item], current=values[vector])
    for scenario, cells_of in scenarios.items():
        for cell, entry in cells_of.items():
            if max(abs(current) for current in entry["ports"].values()) < 1e-6:
                raise SimulationError(f"{cell} draws no current at {scenario}: the bias did not start")
    return scenarios


def settled(path, vectors, corner):
    """Each vector's value at the end of the run. Every point from
    SETTLED_AT on must agree with it, which also catches a run that rings
    from step to step."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    names = [name.lower() for name in header]
    if names[:1] != ["time"] or rows.shape[1] != len(names) or rows[-1, 0] < STOP * 0.999:
        raise SimulationError(f"{path}: not a finished run")
    window = rows[:, 0] >= SETTLED_AT
    if not np.isfinite(rows).all() or not window.any():
        raise SimulationError(f"{path}: not a finished run")
    values = {}
    for vector in vectors:
        if vector.lower() not in names:
            raise SimulationError(f"{path}: no {vector}")
        column = names.index(vector.lower())
        final = rows[-1, column]
        far = int(np.argmax(np.abs(rows[window, column] - final)))
        other = rows[window, column][far]
        if abs(other - final) > SETTLED * abs(final) + SETTLED_FLOOR_A:
            when = rows[window, 0][far]
            raise SimulationError(f"{vector} at {corner} is still moving: {other:.4e} A at "
                                  f"{when * 1e6:.2f} us, {final:.4e} A at the end")
        values[vector] = float(final)
    return values


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main_density(argv):
    """rules.py density [--currents TABLE] [--out FOLDER] GDS [GDS ...]"""
    arguments, table_path, folder = list(argv), None, os.path.join(ROOT, "build", "rules")
    while arguments and arguments[0] in ("--currents", "--out"):
        if len(arguments) < 2:
            print(main_density.__doc__, file=sys.stderr)
            return 2
        option, value = arguments[:2]
        del arguments[:2]
        if option == "--currents":
            table_path = value
        else:
            folder = value
    if not arguments:
        print(main_density.__doc__, file=sys.stderr)
        return 2

    try:
        if table_path is None:
            cells = [top_name(path) for path in arguments]
            table_path = os.path.join(folder, "currents.txt")
            scenarios = simulate(cells, folder)
            write_table(table_path, scenarios, "rules.py density: DC currents of the drawn cells, "
                        "schematic of the top at every corner, LO held in each static state")
        table = read_table(table_path)
        status = 0
        for path in arguments:
            lines, holds, least = density(path, table)
            print("\n".join(lines))
            if not holds:
                status = 1
    except (LayoutError, TableError, SimulationError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    return status


def main(argv):
    if len(argv) > 1 and argv[1] == "density":
        return main_density(argv[2:])
    if len(argv) < 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            lines, holds = measure(path)
        except LayoutError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        if not holds:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
