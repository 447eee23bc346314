# ----------------------------------------------------------------------------
# test_noise.py    Record rms and ENC from density tables
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from loupe.noise import enc, integrated_noise, rms
from loupe.records import read_record


# --- Time records -----------------------------------------------------------

@pytest.mark.parametrize("vector, expected", [
    ("v(shaper)", 0.35e-3),
    ("v(disc)",   1.20e-3),
])
def test_record_rms(cases, vector, expected):
    record = read_record(cases / "noise_record.txt")

    assert rms(record[vector]) == pytest.approx(expected, rel=1e-6)
    assert rms(record[vector], record.scale) == pytest.approx(expected, rel=0.01)


def test_uneven_steps_are_weighted_by_time():
    # dense at 0 V, sparse at 1 mV
    time = np.concatenate([np.linspace(0, 1e-6, 900, endpoint=False), np.linspace(1e-6, 2e-6, 100)])
    signal = np.where(time < 1e-6, 0.0, 1e-3)

    assert rms(signal, time) == pytest.approx(0.5e-3, rel=0.02)
    assert rms(signal) == pytest.approx(0.3e-3, rel=1e-9)


def test_sine_rms():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 5000))
    signal = 0.8 + 2e-3 * np.sin(2 * np.pi * 10e6 * time)

    assert rms(signal, time) == pytest.approx(2e-3 / math.sqrt(2), rel=0.01)


def test_rms_rejects_bad_input():
    with pytest.raises(ValueError):
        rms([1.0])
    with pytest.raises(ValueError):
        rms([1.0, 2.0, 3.0], [0.0, 2.0, 1.0])


# --- Density tables ---------------------------------------------------------

def test_enc_of_crrc2_density(cases):
    record = read_record(cases / "noise_density.txt")
    frequency, density = record.scale, record["onoise_spectrum"]

    assert record.scale_name == "frequency"
    assert integrated_noise(frequency, density) == pytest.approx(4.8e-3, rel=0.005)
    assert enc(frequency, density, 40e-6) == pytest.approx(120.0, rel=0.005)
    assert enc(frequency, density, 60e-6) == pytest.approx(80.0, rel=0.005)


def test_flat_density():
    frequency = np.logspace(3, 6, 151)
    density = np.full_like(frequency, 100e-9)

    assert integrated_noise(frequency, density) == pytest.approx(100e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_flicker_density_is_exact_on_a_coarse_grid():
    # S^2 = K / f gives K ln(f2 / f1), which the log-grid trapezoid integrates exactly
    frequency = np.logspace(0, 6, 13)
    density = np.sqrt(1e-14 / frequency)

    assert integrated_noise(frequency, density) == pytest.approx(math.sqrt(1e-14 * math.log(1e6)), rel=1e-9)


@pytest.mark.parametrize("frequency, density, gain", [
    ([1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8], 0.0),
    ([1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8], -30e-6),
    ([1e3, 1e5, 1e4], [1e-8, 1e-8, 1e-8], 30e-6),
    ([0.0, 1e4, 1e5], [1e-8, 1e-8, 1e-8], 30e-6),
    ([1e3, 1e4, 1e5], [1e-8, -1e-8, 1e-8], 30e-6),
    ([1e3], [1e-8], 30e-6),
])
def test_enc_rejects_bad_input(frequency, density, gain):
    with pytest.raises(ValueError):
        enc(frequency, density, gain)


# --- Contributions by source ------------------------------------------------

from loupe.noise import contributions, device_totals, group_of


def test_device_totals_drop_parts_in_both_namings():
    names = ["onoise_total",
             "onoise_total.m.xch.xcsa.xmin.msky130_fd_pr__pfet_01v8",
             "onoise_total.m.xch.xcsa.xmin.msky130_fd_pr__pfet_01v8.id",
             "onoise_total_d.xsen.dleak",
             "onoise_total_d.xsen.dleak_id",
             "inoise_total.m.xch.xcsa.xmin.msky130_fd_pr__pfet_01v8"]
    values = [5.0, 3e-3, 2.9e-3, 4e-3, 4e-3, 1.0]
    devices = device_totals(names, values)
    assert devices == {"m.xch.xcsa.xmin.msky130_fd_pr__pfet_01v8": 3e-3, "d.xsen.dleak": 4e-3}


def test_groups_sum_in_quadrature_largest_first():
    devices = {"m.xch.xcsa.xmk4.msky130_fd_pr__nfet_01v8": 3e-3,
               "m.xch.xcsa.xmk3.msky130_fd_pr__nfet_01v8": 4e-3,
               "d.xsen.dleak": 1e-3,
               "m.xch.xsh1.xma.msky130_fd_pr__nfet_01v8_lvt": 2e-3}
    shares = contributions(devices, 1e-4)
    assert list(shares) == ["leakage_mirror", "shaper1", "sensor_leakage"]
    assert shares["leakage_mirror"] == pytest.approx(50.0)
    assert shares["sensor_leakage"] == pytest.approx(10.0)


def test_group_of_keeps_the_input_device_apart_from_the_rest_of_the_csa():
    assert group_of("m.xch.xcsa.xmin.msky130_fd_pr__pfet_01v8") == "csa_input"
    assert group_of("m.xch.xcsa.xmcn.msky130_fd_pr__nfet_01v8") == "csa_other"
    assert group_of("r.xunknown.r1") == "other"


@pytest.mark.parametrize("names, values", [
    (["inoise_total", "onoise_spectrum"], [1.0, 2.0]),
    (["onoise_total.m.x1.m1"], [-1e-3]),
])
def test_device_totals_reject_bad_input(names, values):
    with pytest.raises(ValueError):
        device_totals(names, values)


def test_contributions_reject_a_zero_gain():
    with pytest.raises(ValueError):
        contributions({"d.xsen.dleak": 1e-3}, 0.0)
