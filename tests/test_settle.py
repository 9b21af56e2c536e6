# ============================================================================
# test_settle.py    conv figures against a long run
# ============================================================================

import pytest

from measure import settle

SHORT = {"gain_db": 34.42, "gain_prev_db": 34.39, "if_tone_mv": 74.40, "supply_mw": 9.503,
         "gate_p_v": 0.4348, "gate_n_v": 0.4349, "wake_us": 0.61}
LONG = {"gain_db": 34.47, "gain_prev_db": 34.47, "if_tone_mv": 74.83, "supply_mw": 9.505,
        "gate_p_v": 0.4350, "gate_n_v": 0.4351, "wake_us": 0.61}


def run_folder(path, values, garble=None):
    path.mkdir()
    lines = [f"{name} = {value}" for name, value in values.items() if name not in ("supply_mw",)]
    (path / "post.log").write_text("\n".join(lines) + "\n" + (garble or ""))
    if "supply_mw" in values:
        (path / "run.log").write_text(f"Circuit: conv\nsupply_mw = {values['supply_mw']}\n")
    return str(path)


def rows_by_name(rows):
    return {row[0]: row for row in rows}


def test_known_answer():
    rows = rows_by_name(settle.compare(SHORT, LONG))
    assert rows["gain_db"][3] == pytest.approx(-0.05)
    assert rows["gain_prev_db"][2] == 34.47
    assert rows["gain_prev_db"][3] == pytest.approx(-0.08)
    # 74.40 mV against 74.83 mV is -0.0501 dB, 9.503 mW against 9.505 mW -0.0009 dB
    assert rows["if_tone_mv"][3] == pytest.approx(-0.0501, abs=1e-4)
    assert rows["supply_mw"][3] == pytest.approx(-0.0009, abs=1e-4)
    assert rows["gate_p_v"][3] == pytest.approx(-0.2)
    assert all(rows[name][5] for name in settle.JUDGED)
    assert rows["wake_us"][2] is None


@pytest.mark.parametrize("offset", [0.15, -0.15])
def test_gain_off_by_more_than_a_tenth_differs_in_both_directions(tmp_path, offset):
    short = dict(SHORT, gain_prev_db=LONG["gain_db"] + offset)
    assert settle.main(["settle.py", run_folder(tmp_path / "short", short),
                        run_folder(tmp_path / "long", LONG)]) == 1


def test_gate_off_by_a_millivolt_differs(tmp_path):
    short = dict(SHORT, gate_n_v=LONG["gate_n_v"] - 1e-3)
    assert settle.main(["settle.py", run_folder(tmp_path / "short", short),
                        run_folder(tmp_path / "long", LONG)]) == 1


def test_agreeing_runs_pass(tmp_path, capsys):
    assert settle.main(["settle.py", run_folder(tmp_path / "short", SHORT),
                        run_folder(tmp_path / "long", LONG)]) == 0
    assert "DIFFERS" not in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    short = {name: value for name, value in SHORT.items() if name != "gain_prev_db"}
    assert settle.main(["settle.py", run_folder(tmp_path / "short", short),
                        run_folder(tmp_path / "long", LONG)]) == 1


def test_missing_folder_fails(tmp_path):
    assert settle.main(["settle.py", str(tmp_path / "none"), run_folder(tmp_path / "long", LONG)]) == 1


def test_garbled_value_fails(tmp_path):
    assert settle.main(["settle.py", run_folder(tmp_path / "short", SHORT, garble="gain_db = 34.4x\n"),
                        run_folder(tmp_path / "long", LONG)]) == 1
