# ============================================================================
# test_rejection.py    known-answer tests of the selectivity bench figures
# ============================================================================

import math
import os

import numpy as np
import pytest

from measure import post
from measure import spectrum as sp
from tests.test_spectrum import CASES, sine, uneven_time, write_record

EMF_PEAK = 2.8284e-3
TONES = post.SELECT_TONES


def record(folder, gains_db, tones=None, stop=450e-9, creep=0.0):
    """A selectivity record whose every tone reaches its own IF line with
    the gain given in dB, beside an LO line at the IF pins. The wanted
    lines grow by the fraction creep over each 100 ns."""
    tones = tones or TONES
    time = uneven_time(stop=stop, largest=12e-12)
    emf = sum(sine(time, EMF_PEAK, hz) for hz in tones.values())
    vif = sine(time, 0.02, post.LO_HZ)
    for name, hz in tones.items():
        growth = 1 + creep * time / 100e-9 if name in ("low", "high") else 1
        vif = vif + growth * sine(time, EMF_PEAK / 2 * 10 ** (gains_db[name] / 20), post.if_of(hz), 0.3)
    gate = 0.45 + np.zeros_like(time)
    write_record(folder, "selectivity.dat",
                 {"vif": vif, "vemf": emf, "vgate_p": gate, "vgate_n": gate}, time)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_rejection_against_the_wanted_gain_at_each_line(tmp_path):
    record(tmp_path, {"low": 40, "high": 38, "if": -5, "image": 20})
    figures = post.selectivity(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(39.333, abs=0.02)
    assert figures["if_rejection_db"] == pytest.approx(44.333, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(18.667, abs=0.02)
    assert figures["pin_dbm"] == pytest.approx(-50, abs=0.01)
    assert figures["settling_db"] < 0.01


def test_wanted_pair_in_the_other_order(tmp_path):
    record(tmp_path, {"low": 38, "high": 40, "if": -5, "image": 20})
    figures = post.selectivity(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(38.667, abs=0.02)
    assert figures["if_rejection_db"] == pytest.approx(43.667, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(19.333, abs=0.02)


def test_image_and_if_lines_are_not_swapped(tmp_path):
    record(tmp_path, {"low": 40, "high": 40, "if": 20, "image": -5})
    figures = post.selectivity(str(tmp_path))
    assert figures["if_rejection_db"] == pytest.approx(20, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(45, abs=0.02)


def test_creeping_wanted_lines_stay_off_the_antenna_line(tmp_path):
    record(tmp_path, {"low": 40, "high": 40, "if": -20, "image": 15}, creep=0.002)
    figures = post.selectivity(str(tmp_path))
    assert figures["if_rejection_db"] == pytest.approx(60 + 20 * math.log10(1.006), abs=0.15)
    assert figures["settling_db"] > 0.1


def test_hann_taper_keeps_the_amplitude_of_a_line_on_a_bin():
    time = uneven_time(stop=300e-9)
    value = sine(time, 0.0123, 100e6, 0.4) + sine(time, 0.05, 800e6) + 0.5
    freq, amp = sp.line_spectrum(time, value, 0, 300e-9, 16384, hann=True)
    assert sp.tone(freq, amp, 100e6) == pytest.approx(0.0123, rel=2e-3)
    assert sp.tone(freq, amp, 100e6 + 2 / 300e-9) < 1e-6


def test_line_outside_the_wanted_pair_is_refused():
    with pytest.raises(sp.RecordError):
        post.wanted_gain_at({"low": 40, "high": 38}, 90e6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_tone_off_the_plan_fails(tmp_path):
    tones = dict(TONES, image=700e6)
    record(tmp_path, {"low": 40, "high": 38, "if": -5, "image": 20}, tones)
    with pytest.raises(sp.RecordError):
        post.selectivity(str(tmp_path))


def test_missing_tone_fails(tmp_path):
    tones = {name: hz for name, hz in TONES.items() if name != "if"}
    record(tmp_path, {"low": 40, "high": 38, "image": 20}, tones)
    with pytest.raises(sp.RecordError):
        post.selectivity(str(tmp_path))


def test_short_record_fails(tmp_path):
    record(tmp_path, {"low": 40, "high": 38, "if": -5, "image": 20}, stop=350e-9)
    with pytest.raises(sp.RecordError):
        post.selectivity(str(tmp_path))


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["post.py", "selectivity", str(tmp_path)]) == 1
    assert "selectivity.dat" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "garbled_selectivity.dat")) as source:
        (tmp_path / "selectivity.dat").write_text(source.read())
    assert post.main(["post.py", "selectivity", str(tmp_path)]) == 1
