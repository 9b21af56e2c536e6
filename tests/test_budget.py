# ============================================================================
# test_budget.py    known-answer tests of the cascade budget
# ============================================================================

import json
import math

import pytest

from model import budget

SOURCE = 1.6e-18


def blocks(**changes):
    """A cascade with round numbers: RF pass 10 (a_rf 2, g_rf 5), mixer 2,
    IF pass 10 (g_ret 0.5, a_if 2, g_if 20, g_buf 0.5)."""
    figures = {
        "a_rf": 2.0, "g_rf": 5.0, "g_mix": 2.0, "g_ret": 0.5, "a_if": 2.0,
        "g_if": 20.0, "g_buf": 0.5, "k3": 1.0, "kx": 0.0, "ko": 0.0, "mixer_iip3_v": 1.0,
        "switch_third": 1 / 3, "gain_rf_900": 5.0, "gain_rf_700": 0.0,
        "gain_rf_2300": 0.0, "gain_rf_2500": 0.0, "noise_rf_900": 0.0, "noise_rf_700": 0.0,
        "noise_rf_2300": 0.0, "noise_rf_2500": 0.0, "noise_mix_100": 0.0,
        "noise_if_100": 0.0, "source": SOURCE,
    }
    figures.update(changes)
    return figures


# ----------------------------------------------------------------------------
# Gain and noise
# ----------------------------------------------------------------------------

def test_gains_known_answer():
    stages = budget.gains(blocks())
    assert stages["rf_pass"] == pytest.approx(10.0)
    assert stages["mixer"] == pytest.approx(2.0)
    assert stages["if_pass"] == pytest.approx(10.0)
    assert stages["whole"] == pytest.approx(200.0)


def test_noiseless_cascade_has_0_db():
    assert budget.noise_figure_db(budget.noise(blocks())) == pytest.approx(0.0)


def test_rf_pass_noise_equal_to_the_source_gives_3_db():
    # 25 x source at the mixer input, gain 5 from the EMF
    shares = budget.noise(blocks(noise_rf_900=25 * SOURCE))
    assert shares["rf_pass"] == pytest.approx(1.0)
    assert budget.noise_figure_db(shares) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_image_band_counts_source_and_rf_pass():
    shares = budget.noise(blocks(gain_rf_700=5.0, noise_rf_700=25 * SOURCE))
    assert shares["image"] == pytest.approx(2.0)


def test_third_harmonic_bands_weigh_a_ninth():
    # source and RF pass at 2.3 GHz as at 900 MHz, converted at a third
    shares = budget.noise(blocks(gain_rf_2300=5.0, noise_rf_2300=25 * SOURCE))
    assert shares["lo_third"] == pytest.approx(2.0 / 9)
    both = budget.noise(blocks(gain_rf_2300=5.0, gain_rf_2500=5.0))
    assert both["lo_third"] == pytest.approx(2.0 / 9)


def test_stages_in_both_orders():
    # The same density weighs 1 at the mixer input and 1/(2 x 10)^2 at the
    # pins, so moving it from the first pass to the last one lowers F - 1
    # by 400 and never the other way round.
    first = budget.noise(blocks(noise_rf_900=25 * SOURCE))
    last = budget.noise(blocks(noise_if_100=25 * SOURCE))
    assert sum(first.values()) == pytest.approx(1.0)
    assert sum(last.values()) == pytest.approx(1.0 / 400)


def test_mixer_noise_referred_through_conversion():
    shares = budget.noise(blocks(noise_mix_100=100 * SOURCE))
    assert shares["mixer"] == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def test_rf_pass_term_known_answer():
    # A = a_rf u, IM3 (3/4) k3 A^3: intercept A^2 = 4/(3 k3)
    terms = budget.intercepts(blocks(k3=3.0))
    assert terms["rf_pass"] == pytest.approx(math.sqrt(4 / 9) / 2.0)


def test_cross_products_triple_the_if_pass_im3():
    # loop gain g_rf g_mix g_ret a_if = 10, so the RF-by-IF-by-IF term is
    # twice the IF pass term and the terms that scale with 1/L are small
    terms = budget.intercepts(blocks())
    assert terms["if_pass"] / terms["rf_by_if_if"] == pytest.approx(math.sqrt(2))
    lna = budget.combined({name: terms[name] for name in terms if name != "mixer"})
    expected = terms["if_pass"] / math.sqrt(3 * (1 + 1 / 10 ** 2))
    assert lna == pytest.approx(expected, rel=1e-9)


def test_if_swing_terms_known_answer():
    # the IF output swing is a_rf x loop x g_if = 2 x 10 x 20 = 400 per volt
    terms = budget.intercepts(blocks(kx=2.0, ko=3.0))
    assert terms["rf_by_if_swing"] == pytest.approx(math.sqrt(2 / (2.0 * 400 ** 2)))
    assert terms["if_output"] == pytest.approx(math.sqrt(4 / (9.0 * 400 ** 2)))
    assert math.isinf(budget.intercepts(blocks())["rf_by_if_swing"])


def test_intercept_ignores_the_sign_of_k3():
    assert budget.intercepts(blocks(k3=-2.0)) == budget.intercepts(blocks(k3=2.0))


def test_mixer_term_referred_through_rf_pass():
    assert budget.intercepts(blocks(mixer_iip3_v=0.5))["mixer"] == pytest.approx(0.05)


def test_equal_terms_combine_to_one_over_root_two():
    assert budget.combined({"a": 1.0, "b": 1.0}) == pytest.approx(1 / math.sqrt(2))


def test_linear_lna_leaves_the_mixer():
    terms = budget.intercepts(blocks(k3=0.0))
    assert budget.combined(terms) == pytest.approx(terms["mixer"])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_figure_fails():
    figures = blocks()
    del figures["g_mix"]
    with pytest.raises(budget.BudgetError):
        budget.summary(figures)


def test_garbled_figure_fails():
    with pytest.raises(budget.BudgetError):
        budget.summary(blocks(g_if=float("nan")))
    with pytest.raises(budget.BudgetError):
        budget.summary(blocks(g_if="20"))


def test_command_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert budget.main(["budget.py", str(tmp_path / "blocks.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"a_rf": 2.0, ')
    assert budget.main(["budget.py", str(garbled)]) == 1
    good = tmp_path / "good.json"
    good.write_text(json.dumps(blocks()))
    assert budget.main(["budget.py", str(good)]) == 0
    assert "nf_cascade_db" in capsys.readouterr().out
