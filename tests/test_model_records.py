# ----------------------------------------------------------------------------
# test_model_records.py    S-curve and array records of the model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from loupe import model, model_records
from loupe.model import Channel, ModelError, TrimTransfer
from loupe.trim import CornerLines

TRANSFER = TrimTransfer(offset=0.0, slope_p=0.064, slope_n=0.060,
                        bit_currents=tuple(0.0117 * 2.0 ** bit for bit in range(7)), half_current=0.0058)


# Lines that set a channel of 50 uV/e- and line gain 1.78 to 400 e-
LINES = CornerLines("tt", "tt", 1.8, 27.0, 400 * 50e-6 / 1.78, 400.0, 50.0, 1.78)


def channel(trip_level, enc=130.0, gain=50e-6):
    return Channel(TRANSFER, trip_level, gain, 250e-9, enc, 0.4e-3, 1.78)


def write_samples(folder, corner, trips):
    for seed, trip in enumerate(trips, start=1):
        path = folder / f"{corner}_sample_{seed}"
        path.mkdir()
        model.save_channel(channel(trip), path / "channel.json")


def test_samples_are_read_by_corner_and_seed(tmp_path):
    write_samples(tmp_path, "tt", [0.001, -0.002, 0.003])
    samples = model_records.read_samples(tmp_path)
    assert sorted(samples) == ["tt"]
    assert sorted(samples["tt"]) == [1, 2, 3]
    assert samples["tt"][2].trip_level == pytest.approx(-0.002)


def test_no_records_or_a_garbled_record_fails(tmp_path):
    with pytest.raises(ModelError):
        model_records.read_samples(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "channel.json").write_text('{"transfer": ')
    with pytest.raises(ModelError):
        model_records.read_samples(tmp_path)


def test_hit_fraction_is_half_at_the_threshold_and_follows_the_enc():
    sample = channel(float(TRANSFER.level(64)))
    threshold = sample.threshold_e(64, LINES.line_difference_v)
    assert threshold == pytest.approx(400)
    generator = np.random.default_rng(3)
    fractions = model_records.hit_fractions(sample, 64, LINES.line_difference_v,
                                            [threshold - 130, threshold, threshold + 130],
                                            generator, trials=40000)
    assert fractions == pytest.approx([0.1587, 0.5, 0.8413], abs=0.01)


def test_scurve_fit_gives_back_threshold_and_enc():
    samples = {seed: channel(trip) for seed, trip in enumerate([0.004, -0.006, 0.0], start=1)}
    points = []
    rows = model_records.scurves(samples, LINES, points, np.random.default_rng(5))
    assert len(rows) == 3 * len(model_records.SCURVE_THRESHOLDS)
    assert len(points) == len(rows) * model_records.SCURVE_STEPS
    for row in rows:
        assert row.fitted_threshold_e == pytest.approx(row.model_threshold_e, abs=8)
        assert row.fitted_width_e == pytest.approx(130, rel=0.1)


def test_spread_needs_two_samples_and_uses_the_sample_sigma():
    assert model_records.spread([1.0, 3.0]).sigma == pytest.approx(np.sqrt(2))
    with pytest.raises(ModelError):
        model_records.spread([1.0])


def test_array_of_channels_without_offset_spread_stays_within_a_step():
    samples = {seed: channel(float(TRANSFER.level(64)) + 1e-4 * seed) for seed in range(1, 6)}
    table = model_records.spreads(samples)
    figures = model_records.array(table, LINES, np.random.default_rng(11), channels=300)
    lsb_e = TRANSFER.lsb() / 50e-6
    assert figures.dispersion_e < lsb_e / np.sqrt(12) * 1.5
    assert figures.rail_codes == 0
    assert abs(figures.mean_threshold_e - 400) < lsb_e
    assert figures.hit_rate_array_hz == pytest.approx(300 * figures.hit_rate_channel_hz, rel=1e-9)


def test_array_offset_follows_the_seeds():
    trips = [0.002 * value for value in (-2, -1, 0, 1, 2)]
    samples = {seed: channel(float(TRANSFER.level(64)) - trip) for seed, trip in enumerate(trips, start=1)}
    table = model_records.spreads(samples)
    figures = model_records.array(table, LINES, np.random.default_rng(2), channels=2000)
    expected = np.std(trips, ddof=1) / 50e-6
    assert figures.offset_e == pytest.approx(expected, rel=0.08)


def test_array_on_shared_lines_keeps_the_gain_spread():
    # no offset spread, 5 % rms of gain: 400 e- x 5 % = 20 e- rms
    gains = 50e-6 * (1 + 0.05 * np.array([-1.2649, -0.6325, 0.0, 0.6325, 1.2649]))
    level = float(TRANSFER.level(64))
    samples = {seed: channel(level, gain=gain) for seed, gain in enumerate(gains, start=1)}
    table = model_records.spreads(samples)
    assert table["gain"].sigma / table["gain"].mean == pytest.approx(0.05, rel=0.01)
    figures = model_records.array(table, LINES, np.random.default_rng(4), channels=3000)
    assert figures.dispersion_e == pytest.approx(20.0, rel=0.1)


def test_scurves_at_other_thresholds_scale_the_shared_lines():
    samples = {1: channel(float(TRANSFER.level(64)), enc=30.0)}
    rows = model_records.scurves(samples, LINES, [], np.random.default_rng(6))
    code = rows[0].code
    for row in rows:
        assert row.model_threshold_e == pytest.approx(samples[1].threshold_e(code, LINES.for_target(row.target_e)))
    assert rows[2].model_threshold_e - rows[0].model_threshold_e == pytest.approx(200.0)


def test_report_needs_the_lines_of_every_corner(tmp_path):
    write_samples(tmp_path, "ss_cold", [0.001, -0.002])
    with pytest.raises(ModelError, match="ss_cold"):
        model_records.report(model_records.read_samples(tmp_path), {"tt": LINES}, "0000000", str(tmp_path))
