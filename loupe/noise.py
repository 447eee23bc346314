# ----------------------------------------------------------------------------
# noise.py    Record rms and equivalent noise charge
# ----------------------------------------------------------------------------

from __future__ import annotations

import numpy as np
from scipy.integrate import trapezoid


# --- Time records -----------------------------------------------------------

def rms(signal, time=None) -> float:
    """Rms about the mean, per sample or, given time, weighted by the steps.

    ngspice steps are uneven, so pass the time column for a transient record
    to keep dense stretches from counting more than sparse ones.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 2:
        raise ValueError("a noise record needs at least 2 samples")
    if time is None:
        return float(np.sqrt(np.mean((signal - signal.mean()) ** 2)))

    time = np.asarray(time, dtype=float)
    if time.shape != signal.shape:
        raise ValueError("time and signal must have one length")
    span = time[-1] - time[0]
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must increase")
    mean = trapezoid(signal, time) / span
    return float(np.sqrt(trapezoid((signal - mean) ** 2, time) / span))


# --- Noise density ----------------------------------------------------------

def integrated_noise(frequency, density) -> float:
    """sqrt of the integral of density^2 df, by the trapezoid rule in ln f.

    On a log grid df = f d(ln f), so the integrand is density^2 f.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency and density must be 1-D arrays of at least 2 points")
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must increase")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the density must be finite and not negative (V/sqrt(Hz))")

    power = trapezoid(density ** 2 * frequency, np.log(frequency))
    return float(np.sqrt(power))


def enc(frequency, density, gain_v_per_e: float) -> float:
    """Equivalent noise charge in electrons: output rms over charge gain."""
    if gain_v_per_e <= 0:
        raise ValueError("the charge gain must be positive (V per electron)")
    return integrated_noise(frequency, density) / gain_v_per_e
