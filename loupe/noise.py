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


# --- Contributions by source ------------------------------------------------

TOTAL_PREFIX = "onoise_total"

SOURCE_GROUPS = (
    ("sensor_leakage",    ("xsen.",)),
    ("csa_input",         ("xcsa.xmin.",)),
    ("csa_fold_sink",     ("xcsa.xmsk", "xcsa.xmf", "xcsa.xmnd.", "xcsa.xmp1.")),
    ("krummenacher_pair", ("xcsa.xmk1.", "xcsa.xmk2.")),
    ("krummenacher_tail", ("xcsa.xmt", "xcsa.xmkd.", "xcsa.xmkm.", "xcsa.xmkp.", "xcsa.xmp5.")),
    ("leakage_mirror",    ("xcsa.xmk3", "xcsa.xmk4")),
    ("csa_other",         ("xcsa.",)),
    ("bias",              ("xbias.",)),
    ("shaper1",           ("xsh1.",)),
    ("shaper2",           ("xsh2.",)),
    ("trim",              ("xtrim.",)),
    ("discriminator",     ("xdisc.",)),
)


def device_totals(names, values) -> dict[str, float]:
    """Integrated output noise of each device from an ngspice noise2 plot.

    ngspice names a device's total onoise_total.DEVICE and its parts
    onoise_total.DEVICE.PART, or with underscores for a top-level device
    (onoise_total_d.xsen.dleak_id), so a name whose parent is also listed is a
    part and is dropped.
    """
    totals = {}
    for name, value in zip(names, values):
        if name.startswith(TOTAL_PREFIX) and name[len(TOTAL_PREFIX):len(TOTAL_PREFIX) + 1] in "._":
            device = name[len(TOTAL_PREFIX) + 1:]
            if device:
                totals[device] = float(value)
    if not totals:
        raise ValueError(f"no {TOTAL_PREFIX}.* vectors: was .noise run with a summary interval?")
    devices = {name: value for name, value in totals.items() if not _is_part(name, totals)}
    if any(value < 0 or not np.isfinite(value) for value in devices.values()):
        raise ValueError("a device total is negative or not finite")
    return devices


def _is_part(name: str, totals) -> bool:
    return any(separator in name and name.rsplit(separator, 1)[0] in totals
               for separator in "._")


def group_of(device: str) -> str:
    """Name of the first source group whose pattern the device path holds."""
    path = "." + device
    for group, patterns in SOURCE_GROUPS:
        if any("." + pattern in path for pattern in patterns):
            return group
    return "other"


def contributions(devices: dict[str, float], gain_v_per_e: float) -> dict[str, float]:
    """ENC of each source group in electrons, summed in quadrature, largest first."""
    if gain_v_per_e <= 0:
        raise ValueError("the charge gain must be positive (V per electron)")
    power = {}
    for device, total in devices.items():
        group = group_of(device)
        power[group] = power.get(group, 0.0) + total ** 2
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    return {group: float(np.sqrt(value)) / gain_v_per_e for group, value in ranked}
