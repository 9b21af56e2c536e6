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
