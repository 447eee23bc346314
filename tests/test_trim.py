# ----------------------------------------------------------------------------
# test_trim.py    Trim search deck, figures and output parsing
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from loupe.trim import (PRINTED, SHIFTED, CornerLines, Gains, TrimError, check_brackets, corner_lines,
                        electrons, figures, lines_text, printed_values, rail_code, read_lines, run_ngspice,
                        search_deck, shifted_temperature)

CASES = Path(__file__).parent / "cases"
STUB = CASES / "stub_channel.spice"
HEADER = CASES / "stub_header.spice"
EMPTY = CASES / "empty.spice"

# stub_channel.spice: offset 10.3 mV, step 1 mV a code about code 63.5, half a
# step while cal = 1, line gain 1.7, charge gain 30 x e / (100 + 1.7) fF, no
# temperature dependence unless tempco is set
OFFSET = 10.3e-3
STEP = 1e-3
HALF = 0.5e-3
LINE_GAIN = 1.7
CHARGE_GAIN = 30 * 1.602177e-19 / 101.7e-15

# A shared line difference that is not the stub's own 400 e- setting (11.1 mV)
SHARED_LINES = 13e-3


def stub_search(tmp_path, stub_text=None, shifted_temp=None, line_difference=SHARED_LINES):
    stub = STUB
    if stub_text is not None:
        stub = tmp_path / "stub_channel.spice"
        stub.write_text(stub_text)
    deck = tmp_path / "trim_search.sp"
    deck.write_text(search_deck(str(HEADER), str(EMPTY), 1.8, line_difference, channel=str(stub),
                                cells=str(EMPTY), shifted_temp=shifted_temp))
    return printed_values(run_ngspice(deck), PRINTED + (SHIFTED if shifted_temp is not None else []))


def shared_threshold(residual, line_difference=SHARED_LINES):
    """Charge that fires the stub: (lines x line gain + trip - rest) / charge gain, trip at 0."""
    return (line_difference * LINE_GAIN - residual) / CHARGE_GAIN


# --- Search against the stub --------------------------------------------------

@pytest.fixture(scope="module")
def stub_values(tmp_path_factory):
    return stub_search(tmp_path_factory.mktemp("stub"))


def test_stub_gains(stub_values):
    assert stub_values["line_gain"] == pytest.approx(LINE_GAIN, rel=1e-3)
    assert stub_values["charge_gain"] == pytest.approx(CHARGE_GAIN, rel=0.01)


def test_stub_search_ends_at_the_last_firing_code(stub_values):
    # largest code with offset - step (code - 63.5) + half > 0
    assert stub_values["trim_code"] == 74


def test_stub_trip_point_at_mid_code(stub_values):
    assert stub_values["trip_untrimmed"] == pytest.approx((OFFSET - 0.5 * STEP) / LINE_GAIN, abs=2.5e-5)


def test_stub_threshold_in_electrons(stub_values):
    residual = OFFSET - 10.5 * STEP
    assert stub_values["threshold_e"] == pytest.approx(shared_threshold(residual), abs=2.5)
    result = figures(stub_values)
    assert result["rail_code"] == 0
    assert result["line_difference_mv"] == pytest.approx(SHARED_LINES * 1e3)
    assert result["offset_untrimmed_e"] == pytest.approx((OFFSET - 0.5 * STEP) / CHARGE_GAIN, rel=0.01)


def test_stub_with_a_weaker_charge_gain_needs_more_charge_at_the_same_lines(tmp_path):
    # the shared lines keep the gain error in the threshold
    text = STUB.read_text().replace(".param charge_k     = 30", ".param charge_k     = 27")
    values = stub_search(tmp_path, text)
    residual = OFFSET - 10.5 * STEP
    assert values["threshold_e"] == pytest.approx(shared_threshold(residual) / 0.9, abs=2.5)


def test_stub_with_its_own_lines_sits_at_the_target(tmp_path):
    values = stub_search(tmp_path, line_difference=None)
    residual = OFFSET - 10.5 * STEP
    assert values["line_difference"] == pytest.approx(400 * values["charge_gain"] / values["line_gain"], rel=1e-6)
    assert values["threshold_e"] == pytest.approx(400 - residual / CHARGE_GAIN, abs=2.5)


def test_stub_search_at_the_rail(tmp_path):
    text = STUB.read_text().replace(".param offset       = 10.3m", ".param offset       = 70m")
    values = stub_search(tmp_path, text)
    assert values["trim_code"] == 127
    assert figures(values)["rail_code"] == 1


def test_stub_search_below_the_range(tmp_path):
    text = STUB.read_text().replace(".param offset       = 10.3m", ".param offset       = -70m")
    values = stub_search(tmp_path, text)
    assert values["trim_code"] == 0
    assert figures(values)["rail_code"] == 1


# --- Deck text ---------------------------------------------------------------

def test_search_deck_fills_every_field():
    deck = search_deck("header.spice", "cells.spice", 1.7, 11.5e-3)
    assert not re.search(r"@[A-Z_0-9]+@", deck)
    assert '.include "header.spice"' in deck
    assert "vdd    vdd   0     1.7" in deck
    assert "if v(comp) gt 0.85" in deck


def test_search_deck_keeps_a_bit_that_fires():
    deck = search_deck("h", "n", 1.8, 11.5e-3)
    keep = re.search(r"alter vc\$index dc = 1\.8\n\s+op\n\s+if v\(comp\) gt 0\.9\n"
                     r"\s+let const\.code = const\.code \+ 2\^\$index\n\s+else\n\s+alter vc\$index dc = 0\n", deck)
    assert keep, "the search must keep a bit when the channel fires and clear it otherwise"
    assert "foreach index 6 5 4 3 2 1 0" in deck


def control_section(deck):
    return deck[deck.index(".control"):deck.index(".endc")]


def test_search_deck_never_resets():
    control = control_section(search_deck("h", "n", 1.8, 11.5e-3, shifted_temp=47))
    assert not re.search(r"^\s*(reset|alterparam)\b", control, re.M)


def test_search_deck_keeps_the_instance_list():
    # a seed draws the same mismatch only for the same elements in the same order
    deck = search_deck("h", "n", 1.8, 11.5e-3)
    elements = [line.split()[0] for line in deck[:deck.index(".control")].splitlines()
                if re.match(r"[a-z]", line)]
    assert elements == ["vdd", "vhv", "vvt1", "rvt1", "cvt1", "vvt2", "rvt2", "cvt2", "vcal", "rcal",
                        "vhit", "rhit", *[f"vc{bit}" for bit in range(7)], *[f"rc{bit}" for bit in range(7)],
                        "xch", "xsen", "xinj", "vstep"]


def test_search_deck_unknown_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nvdd vdd 0 @VDD@\nr1 a 0 @MISSING@\n.end\n")
    with pytest.raises(TrimError, match="MISSING"):
        search_deck("h", "n", 1.8, 11.5e-3, template=template)


# --- ngspice output ------------------------------------------------------------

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


def test_printed_values_not_finite_fails():
    with pytest.raises(TrimError, match="non-finite"):
        printed_values("threshold_e = nan\n".replace("nan", "1e999"), ["threshold_e"])


def test_truncated_ngspice_output_fails(tmp_path):
    stub = tmp_path / "stub_channel.spice"
    text = STUB.read_text()
    stub.write_text(text[: text.index("bnet")])
    deck = tmp_path / "trim_search.sp"
    deck.write_text(search_deck(str(HEADER), str(EMPTY), 1.8, SHARED_LINES, channel=str(stub), cells=str(EMPTY)))
    with pytest.raises(TrimError):
        printed_values(run_ngspice(deck), PRINTED)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "trim_search.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises((TrimError, FileNotFoundError)):
        run_ngspice(deck)


# --- Figures -------------------------------------------------------------------

def test_electrons_of_a_line_difference():
    gains = Gains(charge_v_per_e=40e-6, line_v_per_v=1.7)
    assert electrons(400 * 40e-6 / 1.7, gains) == pytest.approx(400.0)
    assert electrons(-2e-3, gains) == pytest.approx(-2e-3 * 1.7 / 40e-6)


def test_electrons_scales_with_gain_the_right_way():
    weak = Gains(charge_v_per_e=20e-6, line_v_per_v=1.7)
    strong = Gains(charge_v_per_e=40e-6, line_v_per_v=1.7)
    assert electrons(5e-3, weak) == pytest.approx(2 * electrons(5e-3, strong))


@pytest.mark.parametrize("code, rail", [(0, 1), (127, 1), (1, 0), (64, 0), (126, 0)])
def test_rail_code(code, rail):
    assert rail_code(code) == rail


@pytest.mark.parametrize("code", [128, -1, 63.5])
def test_rail_code_rejects_other_values(code):
    with pytest.raises(TrimError):
        rail_code(code)


def brackets(**changes):
    values = {"bracket_low": 400.0, "bracket_high": 402.0, "trip_untrimmed": 0.005}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes", [{"trip_untrimmed": 0.0499999}, {"trip_untrimmed": -0.0499999}])
def test_trip_at_either_span_edge_fails(changes):
    with pytest.raises(TrimError, match="trip point"):
        check_brackets(brackets(**changes), 0.0, 1200.0)


@pytest.mark.parametrize("changes", [{"bracket_low": 0.0}, {"bracket_high": 1200.0}])
def test_threshold_at_either_bracket_end_fails(changes):
    with pytest.raises(TrimError, match="outside"):
        check_brackets(brackets(**changes), 0.0, 1200.0)


def test_figures_reject_a_negative_gain():
    values = dict(brackets(), line_gain=-1.7, charge_gain=40e-6, line_difference=9.4e-3, trim_code=70,
                  threshold_e=401.0)
    with pytest.raises(TrimError, match="positive"):
        figures(values)


# --- Other temperature --------------------------------------------------------

@pytest.mark.parametrize("temperature, shifted", [(27, 47), (0, 20), (70, 50), (55, 35)])
def test_shifted_temperature_towards_mid_range(temperature, shifted):
    assert shifted_temperature(temperature, 20) == shifted


def test_shifted_temperature_outside_the_range_fails():
    with pytest.raises(TrimError):
        shifted_temperature(125, 20)


def test_stub_threshold_at_another_temperature(tmp_path):
    # 50 uV/K over 20 K raises the net by 1 mV, which a smaller charge makes up
    text = STUB.read_text().replace(".param tempco       = 0", ".param tempco       = 50u")
    values = stub_search(tmp_path, text, shifted_temp=47)
    assert values["threshold_e"] == pytest.approx(shared_threshold(OFFSET - 10.5 * STEP), abs=2.5)
    assert values["threshold_shifted_e"] == pytest.approx(values["threshold_e"] - 1e-3 / CHARGE_GAIN, abs=2.5)
    assert figures(values)["threshold_shifted_e"] == values["threshold_shifted_e"]


def test_search_deck_with_shift_adds_the_second_temperature():
    text = search_deck("h", "n", 1.8, 11.5e-3, shifted_temp=47)
    assert "foreach temperature $corner_temp 47\n" in text


def test_search_deck_without_shift_keeps_the_corner_temperature():
    text = search_deck("h", "n", 1.8, 11.5e-3, channel="c", sensor="s", cells="k")
    assert "foreach temperature $corner_temp \n" in text


@pytest.mark.parametrize("changes", [{"shifted_low": 0.0}, {"shifted_high": 1200.0}])
def test_shifted_threshold_at_either_bracket_end_fails(changes):
    values = dict(brackets(), line_gain=1.7, charge_gain=40e-6, line_difference=9.4e-3, trim_code=70,
                  threshold_e=401.0, threshold_shifted_e=410.0, shifted_low=409.0, shifted_high=411.0)
    values.update(changes)
    with pytest.raises(TrimError, match="shifted"):
        figures(values)


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "the trim tests need ngspice"


# --- Shared lines --------------------------------------------------------------

LINES = CASES / "threshold_lines.toml"


def test_lines_file_gives_each_corner():
    lines = read_lines(LINES)
    assert sorted(lines) == ["ff_hot", "tt"]
    assert lines["tt"].line_difference_v == pytest.approx(11.47459e-3)
    assert lines["ff_hot"].line_difference_v == pytest.approx(9.28e-3)


def test_lines_scale_with_the_target():
    entry = read_lines(LINES)["tt"]
    assert entry.for_target(200) == pytest.approx(entry.line_difference_v / 2)
    assert entry.for_target(600) == pytest.approx(1.5 * entry.line_difference_v)


def test_corner_lines_must_match_the_corner():
    assert corner_lines("ff_hot", "ff", 1.9, 70.0, LINES).line_difference_v == pytest.approx(9.28e-3)
    with pytest.raises(TrimError, match="no line difference"):
        corner_lines("ss_cold", "ss", 1.7, 0.0, LINES)
    with pytest.raises(TrimError, match="was set at"):
        corner_lines("tt", "tt", 1.7, 27.0, LINES)
    with pytest.raises(TrimError, match="was set at"):
        corner_lines("ff_hot", "ff", 1.9, 27.0, LINES)


@pytest.mark.parametrize("name", ["threshold_lines_truncated.toml", "threshold_lines_garbled.toml",
                                  "empty.spice", "missing.toml"])
def test_truncated_garbled_or_missing_lines_fail(name):
    with pytest.raises(TrimError):
        read_lines(CASES / name)


def test_lines_text_round_trip(tmp_path):
    entries = [CornerLines("ss_cold", "ss", 1.7, 0.0, 10.2e-3, 400.0, 44.8, 1.76),
               CornerLines("tt", "tt", 1.8, 27.0, 11.47459e-3, 400.0, 51.0973, 1.78125)]
    path = tmp_path / "lines.toml"
    path.write_text(lines_text(entries, "0000000"))
    assert read_lines(path) == {entry.corner: entry for entry in entries}
