# ----------------------------------------------------------------------------
# test_pulse.py    Pulse figures on synthetic CR-RC2 shapes
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from loupe.pulse import (baseline, charge_gain, linearity, measure_pulse, peak, peaking_time,
                         polarity_sign)
from loupe.records import read_record

NS = 1e-9


def crrc2(time, amplitude, tau, injection):
    x = np.clip(time - injection, 0, None) / tau
    return amplitude * (x / 2) ** 2 * np.exp(2 - x)


def onset_delay(fraction):
    """Solve (x/2)^2 exp(2 - x) = fraction on the rising edge, in units of tau."""
    return brentq(lambda x: (x / 2) ** 2 * math.exp(2 - x) - fraction, 1e-9, 2.0)


@pytest.fixture
def positive(cases):
    record = read_record(cases / "pulse_positive.txt")
    return record.scale, record["v(shaper)"]


@pytest.fixture
def negative(cases):
    record = read_record(cases / "pulse_negative.txt")
    return record.scale, record["y1"]


# --- Known pulses -----------------------------------------------------------

def test_positive_pulse(positive):
    result = measure_pulse(*positive, "positive", 200 * NS, 2000)

    assert result.baseline == pytest.approx(0.900, abs=1e-6)
    assert result.amplitude == pytest.approx(0.060, rel=1e-3)
    assert result.peak_time == pytest.approx(450 * NS, abs=1 * NS)
    assert result.peaking_time == pytest.approx(250 * NS, abs=1 * NS)
    assert result.gain_uv_per_e == pytest.approx(30.0, rel=1e-3)


def test_negative_pulse(negative):
    result = measure_pulse(*negative, "negative", 150 * NS, 600)

    assert result.baseline == pytest.approx(1.100, abs=1e-6)
    assert result.amplitude == pytest.approx(0.045, rel=1e-3)
    assert result.peak_time == pytest.approx(370 * NS, abs=1 * NS)
    assert result.peaking_time == pytest.approx(220 * NS, abs=1 * NS)
    assert result.gain_uv_per_e == pytest.approx(75.0, rel=1e-3)


@pytest.mark.parametrize("case, polarity, injection, tau", [
    ("positive", "positive", 200 * NS, 125 * NS),
    ("negative", "negative", 150 * NS, 110 * NS),
])
def test_peaking_from_onset(request, case, polarity, injection, tau):
    time, signal = request.getfixturevalue(case)
    base = baseline(time, signal, injection)
    expected = (2 - onset_delay(0.01)) * tau

    measured = peaking_time(time, signal, polarity, injection, base, onset_fraction=0.01)

    assert measured == pytest.approx(expected, abs=0.5 * NS)
    assert measured < peaking_time(time, signal, polarity, injection, base) - 5 * NS


@pytest.mark.parametrize("case, wrong, injection", [
    ("positive", "negative", 200 * NS),
    ("negative", "positive", 150 * NS),
])
def test_wrong_polarity_fails(request, case, wrong, injection):
    time, signal = request.getfixturevalue(case)

    with pytest.raises(ValueError):
        measure_pulse(time, signal, wrong, injection, 2000)


def test_polarity_forms():
    assert polarity_sign("positive") == polarity_sign(1) == 1
    assert polarity_sign("Negative") == polarity_sign(-1) == -1
    with pytest.raises(ValueError):
        polarity_sign(0)
    with pytest.raises(ValueError):
        polarity_sign("up")


# --- Baseline and peak details ----------------------------------------------

def test_baseline_is_median_of_window():
    time = np.arange(200) * NS
    signal = np.full(200, 0.75)
    signal[:20] = 0.0
    signal[50] = 5.0
    signal[150:] = 1.5

    assert baseline(time, signal, 150 * NS, start=20 * NS) == 0.75
    assert baseline(time, signal, 150 * NS) == 0.75
    with pytest.raises(ValueError):
        baseline(time, signal, 1.5 * NS)


def test_coarse_grid_peak_is_interpolated():
    time = np.arange(0, 1000 * NS, 20 * NS) + 7 * NS
    signal = crrc2(time, 0.05, 125 * NS, 100 * NS)

    amplitude, peak_at = peak(time, signal, "positive", 100 * NS)

    assert amplitude == pytest.approx(0.05, rel=2e-3)
    assert peak_at == pytest.approx(350 * NS, abs=2 * NS)


def test_peak_on_record_end_fails():
    time = np.linspace(0, 300 * NS, 301)
    signal = crrc2(time, 0.05, 125 * NS, 100 * NS)

    with pytest.raises(ValueError, match="edge"):
        peak(time, signal, "positive", 100 * NS)


def test_charge_gain():
    assert charge_gain(0.060, 2000) == pytest.approx(30.0)
    assert charge_gain(0.009, 150) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        charge_gain(0.060, 0)


# --- Linearity --------------------------------------------------------------

CHARGES = np.array([800.0, 1600.0, 2400.0, 3200.0, 4000.0])
GAIN = 30e-6

# Each pattern sums to zero and is orthogonal to the charges, so the fitted
# line stays at GAIN and the deviations come back unchanged.
PATTERNS = {
    "low_negative":  (np.array([0.6, -1.2, 0.6, 0.0, 0.0]) * 1e-3, 1600.0, 0.1200),
    "low_positive":  (np.array([-0.6, 1.2, -0.6, 0.0, 0.0]) * 1e-3, 1600.0, 0.1200),
    "high_negative": (np.array([0.0, 0.0, 0.6, -1.2, 0.6]) * 1e-3, 3200.0, 0.1206),
}


def test_straight_line_has_no_deviation():
    fit = linearity(CHARGES, GAIN * CHARGES + 4e-3)

    assert fit.slope == pytest.approx(GAIN)
    assert fit.offset == pytest.approx(4e-3)
    assert fit.nonlinearity_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("pattern", list(PATTERNS))
@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("through_origin", [False, True])
def test_worst_deviation(pattern, order, through_origin):
    deviations, worst_charge, full_scale = PATTERNS[pattern]
    charges, peaks = CHARGES, GAIN * CHARGES + deviations
    if order == "descending":
        charges, peaks = charges[::-1], peaks[::-1]

    fit = linearity(charges, peaks, through_origin)

    assert fit.slope == pytest.approx(GAIN, rel=1e-9)
    assert fit.nonlinearity_pct == pytest.approx(1.2e-3 / full_scale * 100, rel=1e-6)
    assert fit.worst_charge == worst_charge


def test_negative_peaks_use_magnitude():
    deviations, _, _ = PATTERNS["low_negative"]
    fit = linearity(CHARGES, -(GAIN * CHARGES + deviations))

    assert fit.slope == pytest.approx(-GAIN)
    assert fit.nonlinearity_pct == pytest.approx(1.0, rel=1e-6)


def test_linearity_needs_points():
    with pytest.raises(ValueError):
        linearity([1000, 2000], [0.03, 0.06])
    with pytest.raises(ValueError):
        linearity([1000], [0.03], through_origin=True)
