# ============================================================================
# test_selectivity.py    known-answer tests of the selectivity table
# ============================================================================

import os

from measure import selectivity

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUNS = os.path.join(CASES, "selectivity")
TONES = os.path.join(CASES, "tone")


def test_rejections_and_half_if_against_the_gain():
    row, faults = selectivity.corner_row(RUNS, TONES, "ss_hot")
    assert row.split() == ["ss_hot", "40.50", "23.75", "44.00", "0.03", "106.00*"]
    assert not faults


def test_failed_half_if_run_is_named_and_not_a_figure():
    row, faults = selectivity.corner_row(RUNS, TONES, "tt")
    assert row.split() == ["tt", "39.25", "26.40", "47.10", "0.02", "none"]
    assert len(faults) == 1 and "850_-50.txt" in faults[0] and "ran no analysis" in faults[0]


def test_garbled_figure_fails_the_corner():
    row, faults = selectivity.corner_row(RUNS, TONES, "ff_cold")
    assert row.split()[1:5] == ["none", "none", "none", "none"]
    assert any("ff_cold.txt" in fault and "image_rejection_db" in fault for fault in faults)


def test_record_is_incomplete_with_a_missing_corner():
    lines, complete = selectivity.record(RUNS, TONES, ["ss_hot", "ss_cold"])
    assert not complete
    assert any(line.split()[:2] == ["ss_cold", "none"] for line in lines)
    assert selectivity.main(["selectivity.py", RUNS, TONES, "ss_hot"]) == 0
