# ----------------------------------------------------------------------------
# test_model_records.py    S-curve and array records of the model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from loupe import model, model_records
from loupe.model import Channel, ModelError, TrimTransfer

TRANSFER = TrimTransfer(offset=0.0, slope_p=0.064, slope_n=0.060,
                        bit_currents=tuple(0.0117 * 2.0 ** bit for bit in range(7)), half_current=0.0058)


def channel(trip_level, enc=130.0):
    return Channel(TRANSFER, trip_level, 50e-6, 250e-9, enc, 0.4e-3, 1.78)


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
    threshold = sample.threshold_e(64, 400)
    generator = np.random.default_rng(3)
    fractions = model_records.hit_fractions(sample, 64, 400, [threshold - 130, threshold, threshold + 130],
                                            generator, trials=40000)
    assert fractions == pytest.approx([0.1587, 0.5, 0.8413], abs=0.01)


def test_scurve_fit_gives_back_threshold_and_enc():
    samples = {seed: channel(trip) for seed, trip in enumerate([0.004, -0.006, 0.0], start=1)}
    points = []
    rows = model_records.scurves(samples, "tt", points, np.random.default_rng(5))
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
    figures = model_records.array(table, "tt", np.random.default_rng(11), channels=300)
    lsb_e = TRANSFER.lsb() / 50e-6
    assert figures.dispersion_e < lsb_e / np.sqrt(12) * 1.5
    assert figures.rail_codes == 0
    assert abs(figures.mean_threshold_e - 400) < lsb_e
    assert figures.hit_rate_array_hz == pytest.approx(300 * figures.hit_rate_channel_hz, rel=1e-9)


def test_array_offset_follows_the_seeds():
    trips = [0.002 * value for value in (-2, -1, 0, 1, 2)]
    samples = {seed: channel(float(TRANSFER.level(64)) - trip) for seed, trip in enumerate(trips, start=1)}
    table = model_records.spreads(samples)
    figures = model_records.array(table, "tt", np.random.default_rng(2), channels=2000)
    expected = np.std(trips, ddof=1) / 50e-6
    assert figures.offset_e == pytest.approx(expected, rel=0.08)
