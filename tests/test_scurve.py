# ----------------------------------------------------------------------------
# test_scurve.py    Error-function s-curve fit
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.special import ndtr

from loupe.records import read_record
from loupe.scurve import ScurveError, fit_scurve, hit_probability


# --- Known curves -----------------------------------------------------------

def test_rising_charge_scan(cases):
    record = read_record(cases / "scurve_charge.txt")

    fit = fit_scurve(record.scale, record["hits"], record["trials"])

    assert fit.rising
    assert fit.threshold == pytest.approx(400.0, abs=0.5)
    assert fit.width == pytest.approx(25.0, rel=0.02)
    assert 0 < fit.threshold_error < 1.0
    assert 0 < fit.width_error < 1.0


def test_falling_threshold_scan(cases):
    record = read_record(cases / "scurve_threshold.txt")

    fit = fit_scurve(record.scale, record["hits"], 200)

    assert not fit.rising
    assert fit.threshold_error < 0.2
    assert abs(fit.threshold - 52.0) < 3 * fit.threshold_error
    assert abs(fit.width - 3.1) < 3 * fit.width_error


def test_exact_probabilities():
    charge = np.linspace(300, 500, 21)

    fit = fit_scurve(charge, ndtr((charge - 410) / 18))

    assert fit.threshold == pytest.approx(410, abs=1e-3)
    assert fit.width == pytest.approx(18, rel=1e-4)
    assert np.isnan(fit.threshold_error)


def test_mirrored_curve_keeps_width():
    charge = np.linspace(300, 500, 21)
    probability = ndtr((charge - 410) / 18)

    rising = fit_scurve(charge, probability)
    falling = fit_scurve(-charge, probability)

    assert rising.rising and not falling.rising
    assert falling.threshold == pytest.approx(-410, abs=1e-3)
    assert falling.width == pytest.approx(18, rel=1e-4)


def test_point_order_does_not_matter():
    charge = np.linspace(300, 500, 21)
    hits = np.round(500 * ndtr((charge - 410) / 18))
    shuffle = np.random.default_rng(5).permutation(charge.size)

    forward = fit_scurve(charge, hits, 500)
    shuffled = fit_scurve(charge[shuffle], hits[shuffle], 500)
    backward = fit_scurve(charge[::-1], hits[::-1], 500)

    for other in (shuffled, backward):
        assert other.threshold == pytest.approx(forward.threshold, abs=1e-6)
        assert other.width == pytest.approx(forward.width, rel=1e-6)


def test_hit_probability_model():
    assert hit_probability(400, 400, 25) == pytest.approx(0.5)
    assert hit_probability(425, 400, 25) == pytest.approx(0.8413447, rel=1e-6)
    assert hit_probability(425, 400, 25, rising=False) == pytest.approx(0.1586553, rel=1e-6)


# --- Refusals ---------------------------------------------------------------

@pytest.mark.parametrize("x, hits, message", [
    ([1, 2, 3],          [0, 50, 100],         "3 points"),
    ([1, 2, 3, 4],       [0, 0, 0, 0],         "no transition"),
    ([1, 2, 3, 4],       [100, 100, 100, 100], "no transition"),
    ([1, 2, 3, 4, 5],    [0, 5, 10, 20, 30],   "never cross"),
    ([1, 2, 3, 4, 5, 6], [0, 0, 0, 100, 100, 100], "resolve the width"),
    ([1, 2, 3, 4],       [0, 50, 120, 100],    "between 0 and the number of trials"),
])
def test_refused_data(x, hits, message):
    with pytest.raises(ScurveError, match=message):
        fit_scurve(x, hits, 100)


def test_scurve_error_is_a_value_error():
    assert issubclass(ScurveError, ValueError)
