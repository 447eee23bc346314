# ----------------------------------------------------------------------------
# __init__.py    LOUPE measurement package
# ----------------------------------------------------------------------------

from .noise import enc, integrated_noise, rms
from .pulse import (Linearity, Pulse, baseline, charge_gain, linearity, measure_pulse, peak,
                    peaking_time, polarity_sign)
from .records import Record, RecordError, read_record
from .scurve import Scurve, ScurveError, fit_scurve, hit_probability

__all__ = [
    "Linearity", "Pulse", "Record", "RecordError", "Scurve", "ScurveError",
    "baseline", "charge_gain", "enc", "fit_scurve", "hit_probability", "integrated_noise",
    "linearity", "measure_pulse", "peak", "peaking_time", "polarity_sign", "read_record", "rms",
]
