# ----------------------------------------------------------------------------
# test_trim.py    Figures and output parsing of the trim search
# ----------------------------------------------------------------------------

import pytest

from loupe.trim import Gains, TrimError, electrons, printed_values, search_deck


def test_threshold_volts_for_400_electrons():
    gains = Gains(charge_v_per_e=40e-6, line_v_per_v=1.7)
    assert gains.threshold_volts == pytest.approx(400 * 40e-6 / 1.7)


def test_electrons_inverts_threshold_volts():
    gains = Gains(charge_v_per_e=40e-6, line_v_per_v=1.7)
    assert electrons(gains.threshold_volts, gains) == pytest.approx(400.0)
    assert electrons(-2e-3, gains) == pytest.approx(-2e-3 * 1.7 / 40e-6)


def test_electrons_scales_with_gain_the_right_way():
    weak = Gains(charge_v_per_e=20e-6, line_v_per_v=1.7)
    strong = Gains(charge_v_per_e=40e-6, line_v_per_v=1.7)
    assert electrons(5e-3, weak) == pytest.approx(2 * electrons(5e-3, strong))


def test_printed_values_reads_measure_lines():
    text = "pulse_peak          =  9.067810e-02 at=  1.225480e-06\nrest_zero = -2.5e-3\n"
    assert printed_values(text, ["pulse_peak", "rest_zero"]) == {"pulse_peak": 9.06781e-2, "rest_zero": -2.5e-3}


def test_printed_values_keeps_the_last():
    text = "trim_code = 64\ntrim_code = 83\n"
    assert printed_values(text, ["trim_code"])["trim_code"] == 83


def test_printed_values_missing_fails():
    with pytest.raises(TrimError, match="threshold_e"):
        printed_values("trim_code = 64\n", ["trim_code", "threshold_e"])


def test_printed_values_garbled_fails():
    with pytest.raises(TrimError):
        printed_values("threshold_e = 4x0\n", ["threshold_e"])


def test_search_deck_runs_seven_bits_msb_first():
    deck = search_deck("header.spice", "cells.spice", 1.8, 9e-3, low=0.0, high=1200.0, steps=9)
    assert "set bit = 64" in deck
    assert "while $bit ge 1" in deck
    assert "alterparam vtdif = 0.009" in deck
