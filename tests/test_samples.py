# ============================================================================
# test_samples.py    known-answer tests of the mismatch spread
# ============================================================================

import pytest

from measure import samples


def make_runs(tmp_path, logs, name="run.log"):
    """One folder per sample, each holding the given log text."""
    for index, text in enumerate(logs, start=1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / name).write_text(text)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / name).write_text("gain_margin_db = 99\n")
    return str(tmp_path)


def test_spread_known_answer(tmp_path):
    runs = make_runs(tmp_path, [f"gain_margin_db = {value}\n" for value in (18.0, 17.0, 19.0, 20.0, 16.0)])
    least, median, largest, count = samples.spread(runs, [("gain_margin_db", "min")])["gain_margin_db"]
    assert (least, median, largest, count) == (16.0, 18.0, 20.0, 5)


@pytest.mark.parametrize("direction, expected", [("min", (12.0, 17.0)), ("max", (26.0, 31.0))])
def test_worst_of_a_sample_in_both_directions(tmp_path, direction, expected):
    logs = ["gain_margin_db = 26\ngain_margin_db = 12\n", "gain_margin_db = 17\ngain_margin_db = 31\n"]
    runs = make_runs(tmp_path, logs)
    least, _, largest, _ = samples.spread(runs, [("gain_margin_db", direction)])["gain_margin_db"]
    assert (least, largest) == expected


def test_order_of_samples_does_not_matter(tmp_path):
    values = [-101.0, -95.5, -110.0]
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = make_runs(tmp_path / "a", [f"lo_if_dbv = {v}\n" for v in values])
    second = make_runs(tmp_path / "b", [f"lo_if_dbv = {v}\n" for v in reversed(values)])
    wanted = [("lo_if_dbv", "max")]
    assert samples.spread(first, wanted) == samples.spread(second, wanted)
    assert samples.spread(first, wanted)["lo_if_dbv"][:3] == (-110.0, -101.0, -95.5)


def test_post_log_figures_are_read(tmp_path):
    runs = make_runs(tmp_path, ["lo_ant_dbm = -84.5\n", "lo_ant_dbm = -80.25\n"], name="post.log")
    assert samples.spread(runs, [("lo_ant_dbm", "max")])["lo_ant_dbm"][2] == -80.25


def test_nominal_run_is_not_a_sample(tmp_path):
    runs = make_runs(tmp_path, ["gain_margin_db = 18\n"])
    assert samples.spread(runs, [("gain_margin_db", "min")])["gain_margin_db"][3] == 1


def test_missing_figure_fails(tmp_path):
    runs = make_runs(tmp_path, ["gain_margin_db = 18\n", "tpeak = -18\n"])
    with pytest.raises(samples.SampleError, match="no figure gain_margin_db"):
        samples.spread(runs, [("gain_margin_db", "min")])


def test_garbled_value_fails(tmp_path):
    runs = make_runs(tmp_path, ["gain_margin_db = 18\n", "gain_margin_db = 1.2.3\n"])
    with pytest.raises(samples.SampleError, match="has no number"):
        samples.spread(runs, [("gain_margin_db", "min")])


def test_no_samples_fails(tmp_path):
    with pytest.raises(samples.SampleError, match="no sample folders"):
        samples.spread(str(tmp_path), [("gain_margin_db", "min")])


def test_bad_direction_fails(tmp_path):
    runs = make_runs(tmp_path, ["gain_margin_db = 18\n"])
    with pytest.raises(samples.SampleError):
        samples.spread(runs, [("gain_margin_db", "worst")])


def test_command_line(tmp_path, capsys):
    runs = make_runs(tmp_path, ["gain_margin_db = 18\n", "gain_margin_db = 20\n"])
    assert samples.main(["samples.py", runs, "gain_margin_db:min"]) == 0
    assert "2 samples, least 18, median 19, largest 20" in capsys.readouterr().out
    assert samples.main(["samples.py", runs]) == 2
    assert samples.main(["samples.py", str(tmp_path / "absent"), "gain_margin_db:min"]) == 1
