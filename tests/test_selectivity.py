# ============================================================================
# test_selectivity.py    known-answer tests of the selectivity table
# ============================================================================

import os

from measure import selectivity

TONES = os.path.join(os.path.dirname(__file__), "cases", "tone")


def test_unwanted_tones_against_the_wanted_gain():
    row, details, faults = selectivity.corner_rows(TONES, "tt")
    words = row.split()
    assert words[:4] == ["tt", "40.68", "-5.18", "-30.21"]
    assert len(details) == 3


def test_failed_run_is_named_and_not_a_figure():
    row, _, faults = selectivity.corner_rows(TONES, "tt")
    assert row.split()[4] == "none"
    assert len(faults) == 1 and "850_-50.txt" in faults[0] and "ran no analysis" in faults[0]


def test_record_is_incomplete_with_a_missing_corner():
    lines, complete = selectivity.record(TONES, ["tt", "ss_hot"])
    assert not complete
    assert any(line.split()[:2] == ["ss_hot", "none"] for line in lines)
