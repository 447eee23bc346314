# ----------------------------------------------------------------------------
# scurve.py    Error-function fit of hit probability
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr, ndtr

MIN_POINTS     = 4
MIN_TRANSITION = 2


class ScurveError(ValueError):
    """S-curve data that cannot give a threshold and a width."""


@dataclass(frozen=True)
class Scurve:
    threshold: float          # 50 % point, in the unit of x
    width: float              # sigma of the Gaussian, in the unit of x
    threshold_error: float    # nan without trial counts
    width_error: float
    rising: bool              # hits grow with x (a charge scan)


def hit_probability(x, threshold: float, width: float, rising: bool = True):
    """P(hit) = Phi((x - threshold) / width), mirrored for a falling curve."""
    z = (np.asarray(x, dtype=float) - threshold) / width
    return ndtr(z if rising else -z)


# --- Fit --------------------------------------------------------------------

def fit_scurve(x, hits, trials=None) -> Scurve:
    """Binomial maximum-likelihood fit of an error-function s-curve.

    hits are counts out of trials (a number or one per point), or fractions
    in [0, 1] when trials is None.
    """
    x = np.asarray(x, dtype=float)
    hits = np.asarray(hits, dtype=float)
    if x.ndim != 1 or x.shape != hits.shape:
        raise ScurveError("x and hits must be 1-D arrays of one length")
    if x.size < MIN_POINTS:
        raise ScurveError(f"{x.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(hits))):
        raise ScurveError("x and hits must be finite")

    counted = trials is not None
    trials = np.broadcast_to(np.asarray(1.0 if trials is None else trials, dtype=float), x.shape)
    if np.any(trials <= 0):
        raise ScurveError("every point needs at least one trial")
    if np.any(hits < 0) or np.any(hits > trials):
        raise ScurveError("hits must lie between 0 and the number of trials")

    order = np.argsort(x, kind="stable")
    x, hits, trials = x[order], hits[order], trials[order]
    probability = hits / trials

    # transition checks
    if probability.max() == probability.min():
        raise ScurveError(f"no transition, every point has P(hit) = {probability[0]:.3g}")
    if probability.max() < 0.5 or probability.min() > 0.5:
        raise ScurveError("the data never cross P(hit) = 0.5")
    inside = np.count_nonzero((probability > 0) & (probability < 1))
    if inside < MIN_TRANSITION:
        raise ScurveError(
            f"{inside} points between 0 and 1, at least {MIN_TRANSITION} are needed to resolve the width"
        )

    rising = bool(np.polyfit(x, probability, 1)[0] > 0)
    sign = 1.0 if rising else -1.0

    # starting point
    steps = sign * np.diff(probability)
    middles = (x[1:] + x[:-1]) / 2
    centre = float(np.sum(middles * steps) / np.sum(steps))
    spread = float(np.sum((middles - centre) ** 2 * steps) / np.sum(steps))
    scale = math.sqrt(spread) if spread > 0 else (x[-1] - x[0]) / 10
    scale = max(scale, float(np.min(np.diff(np.unique(x)))) / 10)

    # negative log-likelihood in normalised parameters
    def cost(parameters):
        threshold = centre + parameters[0] * scale
        width = scale * math.exp(parameters[1])
        z = sign * (x - threshold) / width
        return -float(np.sum(hits * log_ndtr(z) + (trials - hits) * log_ndtr(-z)))

    result = minimize(cost, [0.0, 0.0], method="Nelder-Mead",
                      options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 4000})
    if not result.success:
        raise ScurveError(f"the fit did not converge ({result.message})")

    threshold = float(centre + result.x[0] * scale)
    width = float(scale * math.exp(result.x[1]))

    threshold_error, width_error = math.nan, math.nan
    if counted:
        threshold_error, width_error = _standard_errors(x, trials, threshold, width, sign)

    return Scurve(threshold, width, threshold_error, width_error, rising)


def _standard_errors(x, trials, threshold, width, sign):
    """Errors from the Fisher information of the binomial probit model."""
    z = sign * (x - threshold) / width
    probability = np.clip(ndtr(z), 1e-12, 1 - 1e-12)
    density = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    weight = trials * density ** 2 / (probability * (1 - probability))

    dz_dthreshold = -sign / width * np.ones_like(z)
    dz_dwidth = -z / width
    gradients = np.stack([dz_dthreshold, dz_dwidth])
    information = (gradients * weight) @ gradients.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        return math.nan, math.nan
    return float(math.sqrt(covariance[0, 0])), float(math.sqrt(covariance[1, 1]))
