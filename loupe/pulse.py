# ----------------------------------------------------------------------------
# pulse.py    Shaper pulse height, peaking time and gain
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

MICROVOLT = 1e-6


@dataclass(frozen=True)
class Pulse:
    baseline: float          # V
    amplitude: float         # V above the baseline, in the pulse direction
    peak_time: float         # s
    peaking_time: float      # s
    gain_uv_per_e: float


@dataclass(frozen=True)
class Linearity:
    slope: float             # peak per unit charge
    offset: float            # peak at zero charge
    nonlinearity_pct: float  # of the full-scale peak
    worst_charge: float
    deviations: np.ndarray


# --- Polarity ---------------------------------------------------------------

def polarity_sign(polarity) -> int:
    """+1 for a positive pulse, -1 for a negative one."""
    if isinstance(polarity, str):
        word = polarity.strip().lower()
        if word in ("positive", "pos", "+"):
            return 1
        if word in ("negative", "neg", "-"):
            return -1
    elif polarity in (1, -1):
        return int(polarity)
    raise ValueError(f"polarity must be positive or negative, not {polarity!r}")


def _arrays(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-D arrays of one length")
    return time, signal


# --- Baseline ---------------------------------------------------------------

def baseline(time, signal, end: float, start: float | None = None) -> float:
    """Median of the samples in the pre-trigger window start <= t < end."""
    time, signal = _arrays(time, signal)
    inside = time < end
    if start is not None:
        inside &= time >= start
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples in the baseline window before {end:.6g} s")
    return float(np.median(signal[inside]))


# --- Peak -------------------------------------------------------------------

def peak(time, signal, polarity, start: float, base: float = 0.0,
         end: float | None = None) -> tuple[float, float]:
    """Height above base and time of the extreme in the pulse direction after start.

    The sampled extreme is refined by a parabola through it and its two
    neighbours, because ngspice steps are coarse near a flat top.
    """
    time, signal = _arrays(time, signal)
    sign = polarity_sign(polarity)
    height = sign * (signal - base)

    inside = time >= start
    if end is not None:
        inside &= time <= end
    indices = np.flatnonzero(inside)
    if indices.size < 3:
        raise ValueError(f"fewer than 3 samples after {start:.6g} s")

    top = indices[np.argmax(height[indices])]
    if top == indices[0] or top == indices[-1]:
        raise ValueError(
            "the extreme lies on the edge of the search window, "
            "so no pulse of that polarity is resolved"
        )
    if height[top] <= 0:
        raise ValueError("no pulse of that polarity above the baseline")

    return _vertex(time[top - 1:top + 2], height[top - 1:top + 2])


def _vertex(time, height) -> tuple[float, float]:
    step = time[2] - time[0]
    x = (time - time[1]) / step
    a, b, c = np.polyfit(x, height, 2)
    if a >= 0:
        return float(height[1]), float(time[1])
    x_top = -b / (2 * a)
    if not x[0] <= x_top <= x[2]:
        return float(height[1]), float(time[1])
    return float(c - b * b / (4 * a)), float(time[1] + x_top * step)


# --- Onset and peaking time -------------------------------------------------

def crossing_before(time, height, level: float, index: int) -> float:
    """Last upward crossing of level before sample index, interpolated."""
    below = np.flatnonzero(height[:index + 1] < level)
    if below.size == 0:
        raise ValueError("the pulse never lies below the onset level before its peak")
    first = below[-1]
    t0, t1 = time[first], time[first + 1]
    h0, h1 = height[first], height[first + 1]
    return float(t0 + (level - h0) * (t1 - t0) / (h1 - h0))


def peaking_time(time, signal, polarity, injection_time: float, base: float = 0.0,
                 onset_fraction: float | None = None) -> float:
    """Time from injection, or from the onset_fraction crossing, to the peak."""
    time, signal = _arrays(time, signal)
    amplitude, peak_at = peak(time, signal, polarity, injection_time, base)
    if onset_fraction is None:
        return peak_at - injection_time

    if not 0 < onset_fraction < 1:
        raise ValueError("onset_fraction must lie between 0 and 1")
    height = polarity_sign(polarity) * (signal - base)
    index = int(np.searchsorted(time, peak_at))
    onset = crossing_before(time, height, onset_fraction * amplitude, min(index, time.size - 1))
    return peak_at - onset


# --- Gain -------------------------------------------------------------------

def charge_gain(amplitude: float, charge_e: float) -> float:
    """Peak over injected charge, in uV/e-."""
    if charge_e <= 0:
        raise ValueError("the injected charge must be positive")
    return amplitude / charge_e / MICROVOLT


def measure_pulse(time, signal, polarity, injection_time: float, charge_e: float,
                  baseline_start: float | None = None,
                  onset_fraction: float | None = None) -> Pulse:
    """Baseline, peak, peaking time and gain of one injected pulse."""
    base = baseline(time, signal, injection_time, baseline_start)
    amplitude, peak_at = peak(time, signal, polarity, injection_time, base)
    peaking = peaking_time(time, signal, polarity, injection_time, base, onset_fraction)
    return Pulse(
        baseline=base,
        amplitude=amplitude,
        peak_time=peak_at,
        peaking_time=peaking,
        gain_uv_per_e=charge_gain(amplitude, charge_e),
    )


# --- Linearity --------------------------------------------------------------

def linearity(charges, peaks, through_origin: bool = False) -> Linearity:
    """Least-squares line and largest deviation in % of the largest peak."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.ndim != 1:
        raise ValueError("charges and peaks must be 1-D arrays of one length")
    needed = 2 if through_origin else 3
    if charges.size < needed:
        raise ValueError(f"at least {needed} points are needed for the line")

    if through_origin:
        slope = float(np.dot(charges, peaks) / np.dot(charges, charges))
        offset = 0.0
    else:
        slope, offset = (float(value) for value in np.polyfit(charges, peaks, 1))

    deviations = peaks - (slope * charges + offset)
    full_scale = float(np.max(np.abs(peaks)))
    if full_scale == 0:
        raise ValueError("every peak is zero")

    worst = int(np.argmax(np.abs(deviations)))
    return Linearity(
        slope=slope,
        offset=offset,
        nonlinearity_pct=float(abs(deviations[worst]) / full_scale * 100),
        worst_charge=float(charges[worst]),
        deviations=deviations,
    )
