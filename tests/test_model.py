# ----------------------------------------------------------------------------
# test_model.py    Channel model equations against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from loupe import model
from loupe.model import (Channel, ModelError, NoiseTerms, TrimTransfer, MatchedDevices)

TRANSFER = TrimTransfer(offset=0.002, slope_p=0.064, slope_n=0.060,
                        bit_currents=tuple(0.0117 * 2.0 ** bit * (1 + 0.01 * (-1) ** bit) for bit in range(7)),
                        half_current=0.0058)


# ---------------------------------------------------------------- CR-RC chain

def test_peak_factor_of_two_equal_poles_is_two_over_e_squared():
    assert model.peak_factor(2) == pytest.approx(2 * math.exp(-2), rel=1e-12)
    assert model.peak_factor(1) == pytest.approx(math.exp(-1), rel=1e-12)


def test_pulse_peaks_at_the_peaking_time_with_gain_times_charge():
    time = np.linspace(0, 1.5e-6, 15001)
    pulse = model.crrc_pulse(time, 600, 50e-6, 250e-9)
    assert time[np.argmax(pulse)] == pytest.approx(250e-9, abs=2e-10)
    assert pulse.max() == pytest.approx(600 * 50e-6, rel=1e-6)
    assert pulse[time == 0][0] == 0


def test_chain_gain_of_ten_femtofarad_and_unit_shaper():
    assert model.chain_gain(10e-15, 1.0) == pytest.approx(1.602177e-19 / 10e-15 * 2 * math.exp(-2), rel=1e-9)


# ---------------------------------------------------------------- noise

def test_noise_indices_of_cr_rc_are_the_textbook_ones():
    series, parallel, flicker = model.noise_indices(1)
    assert series == pytest.approx(math.e ** 2 / 8, rel=1e-9)
    assert parallel == pytest.approx(math.e ** 2 / 8, rel=1e-9)
    assert flicker == pytest.approx(math.e ** 2 / 2, rel=1e-9)


def test_noise_indices_of_cr_rc2_by_direct_integration():
    tau = 1.0
    x = np.linspace(0, 60, 600001)
    shape = x ** 2 / 2 * np.exp(-x) / model.peak_factor(2)
    parallel = np.trapezoid(shape ** 2, x) / 2
    slope = np.gradient(shape, x)
    series = np.trapezoid(slope ** 2, x) / 2
    got_series, got_parallel, _ = model.noise_indices(2)
    assert got_parallel == pytest.approx(parallel / tau, rel=1e-4)
    assert got_series == pytest.approx(series * tau, rel=1e-4)


def test_noise_terms_come_back_from_their_input_density():
    terms = NoiseTerms(series=(3e-9 * 1.2e-12) ** 2, parallel=(3.6e-14) ** 2, flicker=1e-12 * (1.2e-12) ** 2)
    frequency = np.logspace(3, 8, 101)
    current2 = terms.parallel + (2 * math.pi) ** 2 * (terms.flicker * frequency + terms.series * frequency ** 2)
    density = np.sqrt(current2) / (2 * math.pi * frequency * 1.7e-15)
    fitted = model.fit_noise_terms(frequency, density)
    assert fitted.parallel == pytest.approx(terms.parallel, rel=1e-6)
    assert fitted.series == pytest.approx(terms.series, rel=1e-6)
    assert fitted.flicker == pytest.approx(terms.flicker, rel=1e-5)


def test_enc_parts_follow_the_shaping_time():
    terms = NoiseTerms(series=1e-40, parallel=1e-27, flicker=0.0)
    short, long = terms.enc_parts(100e-9), terms.enc_parts(400e-9)
    assert long["parallel"] / short["parallel"] == pytest.approx(2.0, rel=1e-9)
    assert short["series"] / long["series"] == pytest.approx(2.0, rel=1e-9)


def test_fit_needs_points_in_band():
    with pytest.raises(ModelError):
        model.fit_noise_terms([1e3, 2e3, 3e3], [1.0, 1.0, 1.0])


def test_noise_hit_rate_known_answer():
    rate = model.noise_hit_rate(100.0, 300.0, 250e-9)
    assert rate == pytest.approx(math.sqrt(3) / (math.pi * 250e-9) * math.exp(-4.5), rel=1e-12)
    assert rate == pytest.approx(24497, rel=1e-3)
    assert model.noise_hit_rate(100.0, 400.0, 250e-9) < rate
    with pytest.raises(ModelError):
        model.noise_hit_rate(0.0, 400.0, 250e-9)


# ---------------------------------------------------------------- offset spread

def test_offset_spread_adds_in_quadrature():
    single = MatchedDevices("a", "pfet_01v8_lvt", 1.0, 1, 1.0)
    assert single.sigma(1.0) == pytest.approx(10.89e-3)
    four = MatchedDevices("b", "pfet_01v8_lvt", 4.0, 4, 1.0)
    assert four.sigma(1.0) == pytest.approx(10.89e-3)
    lines = MatchedDevices("c", "nfet_01v8", 1.0, 1, 1.0, through_lines=True)
    assert lines.sigma(2.0) == pytest.approx(2 * 3.356e-3)
    spread = model.offset_spread([single, four, lines], 2.0)
    assert spread["total"] == pytest.approx(math.sqrt(2 * 10.89e-3 ** 2 + (2 * 3.356e-3) ** 2))


# ---------------------------------------------------------------- trim transfer

def test_transfer_falls_with_the_code():
    levels = TRANSFER.levels()
    assert levels[0] > levels[-1]
    assert np.all(TRANSFER.steps() < 0)


def test_nonlinearity_of_a_small_dac_and_of_a_wide_msb():
    unit = 1e-5
    binary = tuple(unit * 2.0 ** bit for bit in range(7))
    small = TrimTransfer(0.0, 0.05, 0.05, binary)
    integral, differential = small.nonlinearity()
    assert integral < 0.01 and differential < 0.01
    wide = TrimTransfer(0.0, 0.05, 0.05, binary[:6] + (unit * 64.5,))
    integral, differential = wide.nonlinearity()
    assert differential == pytest.approx(0.5, abs=0.02)
    assert integral == pytest.approx(0.25, abs=0.02)


def test_half_unit_raises_the_level_during_cal():
    assert TRANSFER.level(64, cal=True) > TRANSFER.level(64)


def test_transfer_fit_returns_its_parameters():
    codes = model.transfer_codes()
    levels = TRANSFER.level(np.array(codes))
    fitted = model.fit_transfer(codes, levels, float(TRANSFER.level(64, cal=True)))
    assert fitted.slope_p == pytest.approx(TRANSFER.slope_p, rel=1e-5)
    assert fitted.slope_n == pytest.approx(TRANSFER.slope_n, rel=1e-5)
    assert fitted.bit_currents == pytest.approx(TRANSFER.bit_currents, rel=1e-4)
    assert fitted.half_current == pytest.approx(TRANSFER.half_current, rel=1e-3)
    assert np.max(np.abs(fitted.levels() - TRANSFER.levels())) < 1e-7


def test_transfer_fit_refuses_too_few_or_rising_levels():
    with pytest.raises(ModelError):
        model.fit_transfer([0, 127, 1], [0.05, -0.05, 0.049])
    codes = model.transfer_codes()
    with pytest.raises(ModelError):
        model.fit_transfer(codes, -TRANSFER.level(np.array(codes)))


def test_code_outside_seven_bits_fails():
    with pytest.raises(ModelError):
        model.code_bits(128)


# ---------------------------------------------------------------- search

def test_search_returns_the_last_code_that_fires():
    assert model.successive_approximation(lambda code: code <= 77) == 77
    assert model.successive_approximation(lambda code: False) == 0
    assert model.successive_approximation(lambda code: True) == 127


class Looks:
    """A generator whose normal draws give a set number of looks above zero."""

    def __init__(self, above):
        self.above = above

    def standard_normal(self, count):
        return np.array([1.0] * self.above + [-1.0] * (count - self.above))


def test_majority_keeps_on_five_and_clears_a_tie():
    assert model.majority(0.0, 1.0, Looks(5))
    assert not model.majority(0.0, 1.0, Looks(4))
    assert model.majority(1e-3, 0.0, None)
    assert not model.majority(-1e-3, 0.0, None)


def channel(trip_level, search_noise=0.0):
    return Channel(TRANSFER, trip_level, 50e-6, 250e-9, 130.0, search_noise, 1.78)


# The lines that set the nominal channel of these tests to 400 e-
NOMINAL_LINES = 400 * 50e-6 / 1.78


def test_noise_free_search_leaves_less_than_one_step():
    for trip in np.linspace(-0.04, 0.04, 17):
        sample = channel(trip)
        code = sample.calibrate()
        lsb_e = TRANSFER.lsb() / 50e-6
        assert abs(sample.threshold_e(code, NOMINAL_LINES) - 400) < 0.75 * lsb_e
        assert 0 < code < 127


def test_threshold_sign_and_scale():
    sample = channel(float(TRANSFER.level(64)) - 1e-3)
    assert sample.margin(64, cal=False) == pytest.approx(1e-3)
    assert sample.threshold_e(64, NOMINAL_LINES) == pytest.approx(400 - 20.0)
    # (lines x line gain + trip - rest) / gain
    assert sample.threshold_e(64, 10e-3) == pytest.approx((10e-3 * 1.78 - 1e-3) / 50e-6)
    assert sample.offset_e() == pytest.approx(20.0)


def test_shared_lines_keep_the_gain_spread():
    level = float(TRANSFER.level(64))
    weak = Channel(TRANSFER, level, 40e-6, 250e-9, 130.0, 0.0, 1.78)
    steep = Channel(TRANSFER, level, 50e-6, 250e-9, 130.0, 0.0, 2.0)
    assert weak.threshold_e(64, NOMINAL_LINES) == pytest.approx(400 * 50 / 40)
    assert steep.threshold_e(64, NOMINAL_LINES) == pytest.approx(400 * 2.0 / 1.78)


def test_noisy_search_repeats_with_its_seed_and_spreads_without_it():
    sample = channel(0.005, search_noise=0.6e-3)
    first = sample.calibrate(np.random.default_rng(7))
    assert sample.calibrate(np.random.default_rng(7)) == first
    codes = {sample.calibrate(np.random.default_rng(seed)) for seed in range(40)}
    assert len(codes) > 1
    assert max(codes) - min(codes) <= 4


# ---------------------------------------------------------------- deck and records

def test_printed_levels_need_every_code_once():
    text = "\n".join(f"level {code} {0.05 - code * 1e-3:.6g}" for code in model.transfer_codes())
    assert model.printed_levels(text)[127] == pytest.approx(0.05 - 0.127)
    with pytest.raises(ModelError):
        model.printed_levels(text.rsplit("\n", 1)[0])
    with pytest.raises(ModelError):
        model.printed_levels(text + "\nlevel 0 0.05")


def test_printed_value_takes_the_last_and_refuses_missing():
    assert model.printed_value("trip_mid = 1\ntrip_mid = 1.83105E-05\n", "trip_mid") == pytest.approx(1.83105e-5)
    with pytest.raises(ModelError):
        model.printed_value("trip_mid = \n", "trip_mid")


def test_deck_fields_are_all_filled(tmp_path):
    text = model.block_deck("h.spice", "n.spice", 1.8)
    assert "@" not in text.split(".control")[1]
    assert "foreach code_now 0 127 1 2 4 8 16 32 64" in text
    bad = tmp_path / "bad.sp"
    bad.write_text("title\n@NOKIT@\n")
    with pytest.raises(ModelError):
        model.block_deck("h", "n", 1.8, template=bad)


def test_channel_record_round_trip_and_garbled(tmp_path):
    path = tmp_path / "channel.json"
    model.save_channel(channel(0.001), path)
    assert model.load_channel(path) == channel(0.001)
    path.write_text('{"transfer": {"offset": 1}}')
    with pytest.raises(ModelError):
        model.load_channel(path)
