# ============================================================================
# test_runs.py    deck composition and log reading of the model bench
# ============================================================================

import os

import numpy as np
import pytest

from model import runs


def test_body_keeps_the_bench_and_drops_what_the_corner_supplies(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.lib cornerMOSlv.lib mos_tt\n.include ../circuits/coil.spice\n"
                    ".param vdd=1.2\n.param emf_peak=2.8284m\nvsup vdd 0 {vdd}\n.end\n")
    text = runs.body(str(deck))
    assert text.splitlines() == [".param emf_peak=2.8284m", "vsup vdd 0 {vdd}"]


def test_blocks_reads_named_values_with_spaces():
    log = ("noise\nblock rf_900 begin\nonoise_spectrum = 4.2e-09\n"
           "onoise_n.x1.xr1.nr1_body 1/f noise = 1.0e-10\nblock rf_900 end\nother = 3\n")
    found = runs.blocks(log)
    assert found == {"rf_900": {"onoise_spectrum": 4.2e-09, "onoise_n.x1.xr1.nr1_body 1/f noise": 1.0e-10}}


def test_blocks_refuses_an_unreadable_value():
    with pytest.raises(runs.RunError):
        runs.blocks("block rf_900 begin\nonoise_spectrum = nan(x)\nblock rf_900 end\n")


@pytest.mark.parametrize("line", ["Error: no such vector vif", "tran simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Warning from checkvalid: vector if_p is not available or has zero length."])
def test_failed_runs_are_recognised(line):
    assert runs.FAILED.search("Circuit: x\n" + line + "\n")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(runs.RunError):
        runs.environment()


def test_bench_reads_the_fixture_lo():
    from model import bench
    assert bench.lo_source() == pytest.approx({"amp": 0.3, "edge": 100e-12, "period": 1.25e-9})


def test_emf_of_minus_50_dbm():
    from model import bench
    # 1 mV rms across the matched port, so 2.828 mV peak EMF
    assert bench.emf_of(-50.0) == pytest.approx(2.8284e-3, rel=1e-4)
    assert bench.emf_of(-44.0) / bench.emf_of(-50.0) == pytest.approx(10 ** (6 / 20))


def test_model_has_the_ports_of_the_transistor_top():
    with open(runs.ROOT + "/circuits/nevrflx.spice") as handle:
        top = [line.split() for line in handle if line.lower().startswith(".subckt nevrflx")]
    wrapper = [line.split() for line in runs.model("* card").splitlines() if line.startswith(".subckt")]
    assert len(top) == 1 and wrapper == top


def test_running_supply_known_answer():
    from model import bench
    assert bench.running_supply_ma("x\nsupply_ma = 9.25\n") == pytest.approx(9.25)


def test_running_supply_refuses_a_dead_bias_a_garble_or_none():
    from model import bench
    for output in ("supply_ma = 0.02\n", "supply_ma = nan\n", "supply_ma = x\n", "nothing\n",
                   "supply_ma = 9\nsupply_ma = 9\n"):
        with pytest.raises(bench.fit.FitError):
            bench.running_supply_ma(output)


def test_a_clean_log_is_not_taken_for_a_failure():
    # a whole log and stderr of a transistor run that ended well
    cases = os.path.join(os.path.dirname(__file__), "cases")
    for name in ("clean_run.log", "clean_run.err"):
        with open(os.path.join(cases, name)) as handle:
            text = handle.read()
        assert text.strip()
        assert runs.FAILED.search(text) is None, name


def wanted_pair_record(gain_low_db, gain_high_db):
    from measure import post
    time = np.linspace(0, 600e-9, 120001)
    low, high = post.SELECT_TONES["low"], post.SELECT_TONES["high"]
    emf = 2e-3 * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    vif = (1e-3 * 10 ** (gain_low_db / 20) * np.sin(2 * np.pi * post.if_of(low) * time)
           + 1e-3 * 10 ** (gain_high_db / 20) * np.sin(2 * np.pi * post.if_of(high) * time))
    return time, {"vif": vif, "vemf": emf}


@pytest.mark.parametrize("low, high", [(40.0, 37.0), (37.0, 40.0)])
def test_wanted_pair_gain_is_a_third_of_the_way_to_the_upper_tone(low, high):
    from model import bench
    time, column = wanted_pair_record(low, high)
    # 100 MHz lies a third of the way from 93.3 to 113.3 MHz
    gain = bench.wanted_pair_gain(time, column, 300e-9, 600e-9)
    assert gain == pytest.approx(low + (high - low) / 3, abs=0.02)
