# =============================================================================
# test_rules.py    known-answer tests of the layout rule measurement
# =============================================================================

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes, name="cell"):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def report(path):
    lines, holds = rules.measure(path)
    return {line.split()[1]: line for line in lines}, holds


# -----------------------------------------------------------------------------
# Tie distance
# -----------------------------------------------------------------------------

def test_tie_distance_known_answer(tmp_path):
    path = draw(tmp_path / "near.gds", [(ACTIV, 0, 0, 10, 2)] + tie(-3, 0, -2, 2))
    layout, cell = rules.read(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(12.0, abs=0.02)
    lines, holds = report(path)
    assert holds and "pass" in lines["LU.b"]


def test_tie_distance_corner_is_euclidean(tmp_path):
    path = draw(tmp_path / "corner.gds", [(ACTIV, 0, 0, 1, 1)] + tie(-10, -10, -9, -9))
    layout, cell = rules.read(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(10 * 2 ** 0.5, abs=0.02)


def test_tie_too_far_fails(tmp_path):
    path = draw(tmp_path / "far.gds", [(ACTIV, 0, 0, 30, 2)] + tie(-3, 0, -2, 2))
    lines, holds = report(path)
    assert not holds
    assert "32.00 um" in lines["LU.b"] and "FAIL" in lines["LU.b"]


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    areas = [(ACTIV, 0, 0, 10, 2), (ACTIV, -20, 0, -15, 2)][::order]
    path = draw(tmp_path / "two.gds", areas + tie(-3, 0, -2, 2))
    layout, cell = rules.read(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(17.0, abs=0.02)


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    path = draw(tmp_path / "well.gds", [(ACTIV, 0, 0, 40, 2), (NWELL, -1, -1, 41, 3)]
                + [(ACTIV, -8, 0, -6, 2)] + tie(-3, 0, -2, 2))
    layout, cell = rules.read(path)
    assert rules.tie_distance(layout, cell) == pytest.approx(5.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    lines, holds = report(draw(tmp_path / "none.gds", [(ACTIV, 0, 0, 2, 2)]))
    assert not holds and "no substrate tie" in lines["LU.b"]


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def test_space_beside_wide_line_known_answer(tmp_path):
    path = draw(tmp_path / "ok.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.25, 0, 1.45, 5)])
    lines, holds = report(path)
    assert holds
    assert "0.250 um" in lines["M1.e"] and "pass" in lines["M1.e"]


def test_space_beside_wide_line_too_small_fails(tmp_path):
    path = draw(tmp_path / "tight.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.2, 0, 1.4, 5)])
    lines, holds = report(path)
    assert not holds and "0.200 um" in lines["M1.e"] and "FAIL" in lines["M1.e"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_in_both_orders(tmp_path, order):
    neighbours = [(METAL2, 0.75, 0, 0.95, 5), (METAL2, -0.43, 0, -0.23, 5)][::order]
    path = draw(tmp_path / "both.gds", [(METAL2, 0, 0, 0.5, 5)] + neighbours)
    lines, holds = report(path)
    assert not holds
    assert "0.230 um" in lines["M2.e"] and "FAIL" in lines["M2.e"]


def test_short_run_and_narrow_lines_are_not_counted(tmp_path):
    shapes = [(METAL1, 0, 0, 1, 5), (METAL1, 1.2, 0, 1.4, 0.9),
              (METAL1, 10, 0, 10.2, 5), (METAL1, 10.38, 0, 10.58, 5)]
    lines, holds = report(draw(tmp_path / "short.gds", shapes))
    assert holds and "no space under" in lines["M1.e"]


def test_very_wide_lines_need_more_space(tmp_path):
    path = draw(tmp_path / "plate.gds", [(METAL1, 0, 0, 12, 12), (METAL1, 12.5, 0, 24.5, 12)])
    lines, holds = report(path)
    assert "pass" in lines["M1.e"]
    assert not holds and "0.500 um" in lines["M1.f"] and "FAIL" in lines["M1.f"]


@pytest.mark.parametrize("gap, holds", [(5.5, True), (4.5, False)])
def test_top_metal_two_needs_five_um_beside_wide_lines(tmp_path, gap, holds):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + gap, 0, 8 + gap, 60)]
    lines, result = report(draw(tmp_path / "top.gds", shapes))
    assert result is holds
    assert f"{gap:.3f} um" in lines["TM2.bR"]


def test_top_metal_two_short_run_is_not_counted(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 40)]
    lines, result = report(draw(tmp_path / "short_top.gds", shapes))
    assert result and "no space under" in lines["TM2.bR"]


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main(["rules.py", str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main(["rules.py", str(path)]) == 2


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = str(tmp_path / "two_tops.gds")
    layout.write(path)
    assert rules.main(["rules.py", path]) == 2


def test_no_file_is_a_usage_error():
    assert rules.main(["rules.py"]) == 2


def test_clean_cell_exits_zero_and_broken_one(tmp_path):
    good = draw(tmp_path / "good.gds", [(ACTIV, 0, 0, 2, 2)] + tie(-3, 0, -2, 2))
    bad = draw(tmp_path / "bad.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.2, 0, 1.4, 5)])
    assert rules.main(["rules.py", good]) == 0
    assert rules.main(["rules.py", good, bad]) == 1


# -----------------------------------------------------------------------------
# Current density
# -----------------------------------------------------------------------------
# The test cell holds one single-finger MOS from d to s: its source strip
# runs into a 2 um Metal1 wire to the s pin, its drain strip carries Via1
# cuts up to a Metal2 pad and a Metal2 wire to the d pin.

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "density")
GATPOLY, CONT, VIA1 = (5, 0), (6, 0), (19, 0)
PIN, TEXT = 2, 25


def table(name):
    return os.path.join(CASES, name)


def label(cell, layout, layer, name, x1, y1, x2, y2):
    number, _ = layer
    cell.shapes(layout.layer(number, PIN)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, TEXT)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def strap(path, widths=(0.6,), cuts=((1.35, 0.7), (1.35, 1.3))):
    """The test cell, its Metal2 wire in segments of these widths from the
    pad to the pin, and Via1 cuts centred at these points."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strap")
    device = layout.create_cell("nmos")

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box(device, ACTIV, 0, 0, 1.7, 2.0)
    box(device, GATPOLY, 0.7, -0.3, 1.0, 2.3)
    box(device, METAL1, 0.05, 0, 0.65, 2.0)
    box(device, METAL1, 1.05, 0, 1.65, 2.0)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0)))

    # gate
    box(top, GATPOLY, 0.7, 2.3, 1.0, 2.9)
    box(top, CONT, 0.77, 2.55, 0.93, 2.71)
    box(top, METAL1, 0.6, 2.45, 1.1, 2.85)
    label(top, layout, METAL1, "g", 0.6, 2.45, 1.1, 2.85)

    # source
    box(top, METAL1, -4, 0, 0.65, 2.0)
    label(top, layout, METAL1, "s", -4, 0, -3, 2.0)

    # drain
    for x, y in cuts:
        box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL2, 1.05, 0, 1.65, 2.0)
    x = 1.65
    length = (6 - x) / len(widths)
    for width in widths:
        box(top, METAL2, x, 1 - width / 2, x + length, 1 + width / 2)
        x += length
    label(top, layout, METAL2, "d", 5.5, 1 - widths[-1] / 2, 6, 1 + widths[-1] / 2)

    layout.write(str(path))
    return str(path)


def density_lines(path, name="currents.txt"):
    lines, holds, least = rules.density(path, rules.read_table(table(name)))
    return {" ".join(line.split()[1:3]): line for line in lines}, holds, least


def test_metal_width_known_answer(tmp_path):
    lines, holds, least = density_lines(strap(tmp_path / "wide.gds", cuts=[(1.35, y) for y in (0.25, 0.75, 1.25, 1.75)]))
    assert holds
    line = lines["d Metal2"]
    assert "width 0.600 um" in line and "1.000 mA at hot/lo_p" in line
    assert "1.67 mA/um" in line and "pass" in line
    assert "0.50 mA/um" in lines["s Metal1"]
    assert least[0] == pytest.approx(1 - 1.0 / 0.6 / 2, abs=0.01)


def test_metal_too_narrow_fails(tmp_path):
    path = strap(tmp_path / "narrow.gds", widths=(0.4,), cuts=[(1.35, y) for y in (0.25, 0.75, 1.25, 1.75)])
    lines, holds, _ = density_lines(path)
    assert not holds
    assert "width 0.400 um" in lines["d Metal2"] and "2.50 mA/um" in lines["d Metal2"]
    assert "FAIL" in lines["d Metal2"]


@pytest.mark.parametrize("widths", [(1.0, 0.6), (0.6, 1.0)])
def test_narrowest_segment_in_both_orders(tmp_path, widths):
    path = strap(tmp_path / "segments.gds", widths=widths, cuts=[(1.35, y) for y in (0.25, 0.75, 1.25, 1.75)])
    lines, holds, _ = density_lines(path)
    assert holds and "width 0.600 um" in lines["d Metal2"] and "1.67 mA/um" in lines["d Metal2"]


@pytest.mark.parametrize("name", ["currents.txt", "currents_swapped.txt"])
def test_worst_scenario_in_both_orders(tmp_path, name):
    lines, _, _ = density_lines(strap(tmp_path / "order.gds"), name)
    assert "1.000 mA at hot/lo_p" in lines["d Metal2"]
    assert "1.000 mA at hot/lo_p" in lines["d Via1"]


def test_two_cuts_share_the_current_and_fail(tmp_path):
    lines, holds, least = density_lines(strap(tmp_path / "two.gds"))
    assert not holds
    line = lines["d Via1"]
    assert "2 cuts" in line and "0.500 mA in its most loaded cut" in line and "FAIL" in line
    assert "fewest cuts of a junction 2" in line
    assert least[0] == pytest.approx(1 - 0.5 / 0.4, abs=0.01)


def test_one_cut_takes_the_whole_current(tmp_path):
    lines, holds, _ = density_lines(strap(tmp_path / "one.gds", cuts=[(1.35, 1.0)]))
    assert not holds and "1 cuts" in lines["d Via1"] and "1.000 mA in its most loaded cut" in lines["d Via1"]


def test_four_cuts_pass(tmp_path):
    lines, holds, _ = density_lines(strap(tmp_path / "four.gds", cuts=[(1.35, y) for y in (0.25, 0.75, 1.25, 1.75)]))
    assert holds and "4 cuts" in lines["d Via1"] and "pass" in lines["d Via1"]


def test_gate_carries_no_current(tmp_path):
    lines, _, _ = density_lines(strap(tmp_path / "gate.gds"))
    assert "no DC current" in lines["g no"]


def test_density_command_exit_codes(tmp_path):
    wide = strap(tmp_path / "wide.gds", cuts=[(1.35, y) for y in (0.25, 0.75, 1.25, 1.75)])
    narrow = strap(tmp_path / "narrow.gds", widths=(0.4,))
    assert rules.main(["rules.py", "density", "--currents", table("currents.txt"), wide]) == 0
    assert rules.main(["rules.py", "density", "--currents", table("currents.txt"), wide, narrow]) == 1


def test_port_current_must_match_the_devices(tmp_path, capsys):
    path = strap(tmp_path / "mismatch.gds")
    assert rules.main(["rules.py", "density", "--currents", table("currents_port_mismatch.txt"), path]) == 2
    assert "at its port" in capsys.readouterr().err


def test_unmatched_device_fails(tmp_path):
    path = strap(tmp_path / "cell.gds")
    records = rules.read_table(table("currents.txt"))
    for scenario in records.values():
        scenario["strap"]["devices"]["xm1"]["g"] = "d"
    with pytest.raises(rules.LayoutError):
        rules.density(path, records)


def test_density_missing_and_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    for path in (str(tmp_path / "absent.gds"), str(garbled)):
        assert rules.main(["rules.py", "density", "--currents", table("currents.txt"), path]) == 2


@pytest.mark.parametrize("name", ["absent.txt", "currents_garbled_number.txt", "currents_garbled_terminals.txt",
                                  "currents_garbled_scenarios.txt", "currents_short_row.txt"])
def test_missing_and_garbled_tables(tmp_path, name, capsys):
    path = strap(tmp_path / "cell.gds")
    assert rules.main(["rules.py", "density", "--currents", table(name), path]) == 2
    assert name in capsys.readouterr().err


def test_table_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = str(tmp_path / "other.gds")
    layout.write(path)
    assert rules.main(["rules.py", "density", "--currents", table("currents.txt"), path]) == 2


def test_table_round_trip(tmp_path):
    records = rules.read_table(table("currents.txt"))
    path = tmp_path / "again.txt"
    rules.write_table(str(path), records, "test")
    assert rules.read_table(str(path)) == records
    assert records["hot/lo_p"]["strap"]["devices"]["xm1"]["current"] == pytest.approx(1e-3)


# -----------------------------------------------------------------------------
# Current density: simulation deck
# -----------------------------------------------------------------------------

def test_sensed_cell_senses_ports_and_devices():
    body = ["xm1 d g s vss sg13_lv_nmos w=10u l=0.13u ng=2",
            "xr1 d vdd vss rppd w=1u l=5u b=0",
            "xc1 d vss cap_cmim w=5u l=5u"]
    lines, records = rules.sensed("cell", ["d", "g", "s", "vdd", "vss"], body)
    assert "vport_d d d__in 0" in lines
    assert "vdev_xm1 d d__xm1 0" in lines
    assert "xm1 d__xm1 g s vss sg13_lv_nmos w=10u l=0.13u ng=2" in lines
    assert "vdev_xr1 d d__xr1 0" in lines and "xc1 d vss cap_cmim w=5u l=5u" in lines
    assert records["xm1"] == {"kind": "nmos", "d": "d", "g": "g", "s": "s", "b": "vss", "ng": 2}
    assert records["xr1"] == {"kind": "res", "p": "d", "n": "vdd"}
    with pytest.raises(rules.SimulationError):
        rules.sensed("cell", ["a", "b", "c"], ["xq1 a b c npn13G2"])


def test_paths_find_each_drawn_cell():
    circuits = {"top": ("top.spice", ["a"], ["xrx a receiver"]),
                "receiver": ("receiver.spice", ["a"], ["xmix a mixer", "xbias a bias", "r1 a 0 1k"]),
                "mixer": ("mixer.spice", ["a"], ["xcore a gilbert"])}
    assert rules.paths(circuits, "top", ["gilbert", "bias"]) == {
        "gilbert": [["xrx", "xmix", "xcore"]], "bias": [["xrx", "xbias"]]}


def write_run(path, rows):
    path.write_text("time v1#branch v2#branch\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return str(path)


def test_settled_run_gives_the_final_values(tmp_path):
    rows = [(0, 0, 0), (rules.SETTLED_AT, 1.0e-3, -2e-3), (rules.STOP, 1.0001e-3, -2e-3)]
    values = rules.settled(write_run(tmp_path / "run.dat", rows), ["v1#branch", "v2#branch"], "tt")
    assert values == {"v1#branch": pytest.approx(1.0001e-3), "v2#branch": pytest.approx(-2e-3)}


def test_moving_or_short_run_fails(tmp_path):
    moving = [(0, 0, 0), (rules.SETTLED_AT, 0.9e-3, -2e-3), (rules.STOP, 1.0e-3, -2e-3)]
    with pytest.raises(rules.SimulationError, match="still moving"):
        rules.settled(write_run(tmp_path / "moving.dat", moving), ["v1#branch"], "tt")
    ringing = [(0, 0, 0), (rules.SETTLED_AT, 1.0e-3, -2e-3), ((rules.SETTLED_AT + rules.STOP) / 2, -1.0e-3, -2e-3),
               (rules.STOP, 1.0e-3, -2e-3)]
    with pytest.raises(rules.SimulationError, match="still moving"):
        rules.settled(write_run(tmp_path / "ringing.dat", ringing), ["v1#branch"], "tt")
    short = [(0, 0, 0), (rules.SETTLED_AT / 2, 1e-3, -2e-3)]
    with pytest.raises(rules.SimulationError, match="not a finished run"):
        rules.settled(write_run(tmp_path / "short.dat", short), ["v1#branch"], "tt")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v1#branch\n0 0\n1e-5 nan?\n")
    with pytest.raises(rules.SimulationError):
        rules.settled(str(garbled), ["v1#branch"], "tt")
    with pytest.raises(rules.SimulationError):
        rules.settled(str(tmp_path / "absent.dat"), ["v1#branch"], "tt")


def test_corners_hold_the_fast_hot_ones():
    names = [corner["name"] for corner in rules.corners()]
    assert {"tt", "ff_cold", "ff_hot_low", "ff_hot_high"} <= set(names)
    assert len(names) == len(set(names))


# -----------------------------------------------------------------------------
# Current density: feeds, fingers and landings
# -----------------------------------------------------------------------------

def feeds(name):
    return rules.read_table(table(name))


class Drawing:
    """A test cell with one nmos at the origin, its gates 0.3 um long at a
    1 um pitch and its Metal1 strips 0.6 um wide, the gate labelled g
    above. A mirrored drawing flips every shape about x = 0."""

    def __init__(self, name, length=2.0, fingers=1, mirror=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.sign = -1 if mirror else 1
        device = self.layout.create_cell("nmos")

        def shape(layer, x1, y1, x2, y2):
            device.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

        shape(ACTIV, 0, 0, fingers + 0.7, length)
        for k in range(fingers):
            shape(GATPOLY, 0.7 + k, -0.3, 1.0 + k, length + 0.3)
        for k in range(fingers + 1):
            shape(METAL1, 0.05 + k, 0, 0.65 + k, length)
        trans = db.DTrans(db.DTrans.M90, 0, 0) if mirror else db.DTrans(0, 0)
        self.top.insert(db.DCellInstArray(device.cell_index(), trans))

        # gate
        self.box(GATPOLY, 0.7, length + 0.3, fingers, length + 1.1)
        self.box(CONT, 0.77, length + 0.77, 0.93, length + 0.93)
        self.box(METAL1, 0.6, length + 0.65, 1.1, length + 1.05)
        self.pin(METAL1, "g", 0.6, length + 0.65, 1.1, length + 1.05)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, layer, name, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        label(self.top, self.layout, layer, name, x1, y1, x2, y2)

    def cuts(self, x, ys):
        for y in ys:
            self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def source_wire(self):
        self.box(METAL1, -4.0, 0, 0.65, 2.0)
        self.pin(METAL1, "s", -4.0, 0, -3.0, 2.0)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def solved(path, name, net):
    """The mesh of one net and its voltages at every scenario and landing."""
    for found, mesh, _, voltages, columns in rules.solved_nets(path, feeds(name)):
        if found == net:
            return mesh, voltages, columns
    raise AssertionError(f"no net {net}")


def crossings(mesh, voltages, metal, across, low, high):
    """Cross-sections of one metal cut along lines of constant y (across
    "y") or x, whose run lies within low and high of the other axis."""
    return [section for section in mesh.sections(voltages)
            if section["metal"] == metal and section["across"] == across
            and section["from"] >= low - 1e-6 and section["to"] <= high + 1e-6]


def test_strip_fed_along_its_length(tmp_path):
    # A 20 um drain strip with two Via1 cuts at its top end. The finger's
    # current enters evenly along the strip, so a cut at height y carries
    # y / 20 of it, and the cut below the lowest Via1 nearly all.
    drawing = Drawing("along", length=20.0)
    drawing.cuts(1.35, (19.75, 19.25))
    drawing.box(METAL2, 1.05, 19.0, 1.65, 20.0)
    drawing.box(METAL2, 1.65, 19.2, 6.0, 19.8)
    drawing.pin(METAL2, "d", 5.4, 19.2, 6.0, 19.8)
    drawing.source_wire()
    path = drawing.write(tmp_path / "along.gds")

    mesh, voltages, _ = solved(path, "currents_feeds.txt", "d")
    sections = crossings(mesh, voltages, "Metal1", "y", 1.05, 1.65)
    below = [section for section in sections if section["at"] <= 19.155 + 1e-6]
    assert len(below) >= 10
    for section in below:
        assert section["width"] == pytest.approx(0.6)
        assert section["current"].max() == pytest.approx(1e-3 * section["at"] / 20.0, rel=0.02, abs=2e-6)

    lines, holds, _ = density_lines(path, "currents_feeds.txt")
    assert "0.958 mA" in lines["d Metal1"] and "1.60 mA/um" in lines["d Metal1"]
    assert not holds and "FAIL" in lines["d Metal1"]


def test_long_strip_carries_the_whole_current(tmp_path):
    # The drain strip runs on as a 0.4 um Metal1 wire 20 um long to a Via1
    # pair at its far end, so every cut across the wire carries 1 mA.
    drawing = Drawing("wire")
    drawing.box(METAL1, 1.15, 2.0, 1.55, 22.0)
    drawing.box(METAL1, 1.05, 22.0, 1.65, 23.0)
    drawing.cuts(1.35, (22.25, 22.75))
    drawing.box(METAL2, 1.05, 22.0, 1.65, 23.0)
    drawing.pin(METAL2, "d", 1.05, 22.0, 1.65, 23.0)
    drawing.source_wire()
    path = drawing.write(tmp_path / "wire.gds")

    mesh, voltages, _ = solved(path, "currents_feeds.txt", "d")
    sections = [section for section in crossings(mesh, voltages, "Metal1", "y", 1.15, 1.55)
                if 2.0 < section["at"] < 22.0]
    assert len(sections) >= 19
    for section in sections:
        assert section["width"] == pytest.approx(0.4)
        assert section["current"].max() == pytest.approx(1e-3, rel=0.01)

    lines, _, _ = density_lines(path, "currents_feeds.txt")
    assert "width 0.400 um, 1.000 mA" in lines["d Metal1"] and "2.50 mA/um" in lines["d Metal1"]


def test_strip_between_fingers_takes_both(tmp_path):
    # Two fingers: the drain strip between them goes up through two Via1
    # cuts to a Metal2 wire, the source strips down to a Metal1 bar.
    drawing = Drawing("fingers", length=5.0, fingers=2)
    drawing.cuts(1.35, (4.25, 4.75))
    drawing.box(METAL2, 1.05, 4.0, 1.65, 8.0)
    drawing.pin(METAL2, "d", 1.05, 7.4, 1.65, 8.0)
    for x in (0.05, 2.05):
        drawing.box(METAL1, x, -2.0, x + 0.6, 0)
    drawing.box(METAL1, -4.0, -4.0, 2.65, -2.0)
    drawing.pin(METAL1, "s", -4.0, -4.0, -3.0, -2.0)
    path = drawing.write(tmp_path / "fingers.gds")

    mesh, voltages, _ = solved(path, "currents_fingers.txt", "d")
    sections = crossings(mesh, voltages, "Metal1", "y", 1.05, 1.65)
    lowest = max(section["current"].max() for section in sections if section["at"] <= 4.155 + 1e-6)
    assert lowest == pytest.approx(1e-3 * 4.155 / 5.0, rel=0.02)

    lines, _, _ = density_lines(path, "currents_fingers.txt")
    assert "width 0.600 um, 0.831 mA" in lines["d Metal1"]
    assert "2 cuts, 1.000 mA" in lines["d Via1"]
    assert "width 0.600 um, 0.500 mA" in lines["s Metal1"]


@pytest.mark.parametrize("mirror, side", [(False, "right"), (True, "left")])
def test_port_leaves_at_its_landing(tmp_path, mirror, side):
    # The drain goes up at the device to a 20 um Metal2 strap, and the d pin
    # is drawn over the whole strap. Whichever end the outside wire lands
    # on, the worse one takes the whole 1 mA along the strap.
    drawing = Drawing("landing", mirror=mirror)
    drawing.cuts(1.35, (0.5, 1.0))
    drawing.box(METAL2, 1.05, 0.2, 21.05, 1.45)
    drawing.pin(METAL2, "d", 1.05, 0.2, 21.05, 1.45)
    drawing.source_wire()
    path = drawing.write(tmp_path / "landing.gds")

    lines, _, _ = density_lines(path, "currents_feeds.txt")
    line = lines["d Metal2"]
    assert "width 1.250 um, 1.000 mA at hot/lo_p" in line and "0.80 mA/um" in line
    assert f"d at the {side} end" in line


def test_landings_of_a_pin():
    long_box = db.Box(0, 0, 10000, 2000)
    assert rules.landings(long_box) == [db.Box(0, 0, 2000, 2000), db.Box(8000, 0, 10000, 2000)]
    tall = db.Box(0, 0, 1000, 3000)
    assert rules.landings(tall) == [db.Box(0, 0, 1000, 1000), db.Box(0, 2000, 1000, 3000)]
    square = db.Box(0, 0, 1000, 1000)
    assert rules.landings(square) == [square]
    point = db.Box(db.Point(5, 5), db.Point(5, 5))
    assert rules.landings(point) == [point]
