# ----------------------------------------------------------------------------
# model_records.py    S-curves and array dispersion from the model
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from loupe.model import (BITS, MID_CODE, Channel, ModelError, TrimTransfer, load_channel,
                         noise_hit_rate, offset_spread, OFFSET_DEVICES)
from loupe.scurve import ScurveError, fit_scurve
from loupe.trim import LINES_FILE, CornerLines, TrimError, read_lines

CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = 20
SCURVE_THRESHOLDS = (300.0, 400.0, 500.0)
SCURVE_TRIALS = 2000
SCURVE_STEPS = 33
ARRAY_CHANNELS = 10000
ARRAY_THRESHOLD = 400.0
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<seed>\d+)$")


# --- Samples ----------------------------------------------------------------

def read_samples(folder: Path) -> dict[str, dict[int, Channel]]:
    """Channel records of the model bench, by corner and seed."""
    samples: dict[str, dict[int, Channel]] = {}
    for path in sorted(Path(folder).glob("*_sample_*/channel.json")):
        match = SAMPLE_FOLDER.match(path.parent.name)
        if match is None:
            raise ModelError(f"{path.parent.name} is not a corner_sample_N folder")
        samples.setdefault(match["corner"], {})[int(match["seed"])] = load_channel(path)
    if not samples:
        raise ModelError(f"no channel records under {folder}")
    return samples


# --- S-curves ---------------------------------------------------------------

def hit_fractions(channel: Channel, code: int, line_difference: float, charges, generator,
                  trials: int = SCURVE_TRIALS) -> np.ndarray:
    """Fraction of pulses that fire: the peak with its noise against the threshold."""
    threshold = channel.threshold_e(code, line_difference)
    noise = channel.enc_e * generator.standard_normal((len(charges), trials))
    return np.mean(np.asarray(charges)[:, None] + noise >= threshold, axis=1)


@dataclass(frozen=True)
class ScurveRow:
    corner: str
    seed: int
    target_e: float
    code: int
    model_threshold_e: float
    fitted_threshold_e: float
    fitted_width_e: float
    enc_e: float


def scurves(samples: dict[int, Channel], lines: CornerLines, rows_out: list, generator) -> list[ScurveRow]:
    """Noisy calibration of each seed, then a charge scan at each global threshold.

    Every seed of the corner sees the corner's shared lines for the threshold.
    """
    results = []
    corner = lines.corner
    for seed, channel in sorted(samples.items()):
        code = channel.calibrate(generator)
        for target in SCURVE_THRESHOLDS:
            line_difference = lines.for_target(target)
            centre = channel.threshold_e(code, line_difference)
            charges = np.linspace(centre - 4 * channel.enc_e, centre + 4 * channel.enc_e, SCURVE_STEPS)
            fractions = hit_fractions(channel, code, line_difference, charges, generator)
            fit = fit_scurve(charges, fractions * SCURVE_TRIALS, SCURVE_TRIALS)
            results.append(ScurveRow(corner, seed, target, code, centre, fit.threshold, fit.width, channel.enc_e))
            rows_out.extend((corner, seed, target, charge, fraction) for charge, fraction in zip(charges, fractions))
    return results


# --- Array ------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


def spread(values) -> Spread:
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ModelError("a spread needs at least two samples")
    return Spread(float(values.mean()), float(values.std(ddof=1)))


def unit_scale(transfer: TrimTransfer) -> float:
    """Mean unit current of the DAC, in units of the fixed current."""
    return sum(transfer.bit_currents) / ((1 << BITS) - 1)


def spreads(samples: dict[int, Channel]) -> dict[str, Spread]:
    """Mean and sigma of each model parameter over the seeds.

    The bit currents of one sample share its unit-to-fixed current ratio, and
    its two follower slopes share n Ut, so the ratio, each bit's deviation from
    its binary weight, the mean slope and the slope difference are spread
    apart. Drawn alone, each bit current would carry the ratio's spread as if
    it were mismatch.
    """
    channels = list(samples.values())
    transfers = [channel.transfer for channel in channels]
    table = {
        "offset": spread([channel.margin(MID_CODE, cal=False) for channel in channels]),
        "unit": spread([unit_scale(transfer) for transfer in transfers]),
        "half": spread([transfer.half_current / unit_scale(transfer) for transfer in transfers]),
        "slope": spread([(transfer.slope_p + transfer.slope_n) / 2 for transfer in transfers]),
        "slope_difference": spread([transfer.slope_p - transfer.slope_n for transfer in transfers]),
        "gain": spread([channel.gain_v_per_e for channel in channels]),
        "peaking_time": spread([channel.peaking_time for channel in channels]),
        "enc": spread([channel.enc_e for channel in channels]),
        "search_noise": spread([channel.search_noise_v for channel in channels]),
        "line_gain": spread([channel.line_gain for channel in channels]),
    }
    for bit in range(BITS):
        table[f"bit_{bit}"] = spread([transfer.bit_currents[bit] / (unit_scale(transfer) * 2 ** bit)
                                      for transfer in transfers])
    return table


def draw_channel(table: dict[str, Spread], generator) -> Channel:
    """One channel with every parameter drawn from its own spread."""
    def draw(name):
        return table[name].mean + table[name].sigma * generator.standard_normal()

    unit = draw("unit")
    slope, difference = draw("slope"), draw("slope_difference")
    transfer = TrimTransfer(0.0, slope + difference / 2, slope - difference / 2,
                            tuple(unit * 2 ** bit * draw(f"bit_{bit}") for bit in range(BITS)), unit * draw("half"))
    trip = float(transfer.level(MID_CODE)) - draw("offset")
    return Channel(transfer, trip, draw("gain"), draw("peaking_time"), draw("enc"), abs(draw("search_noise")),
                   draw("line_gain"))


@dataclass(frozen=True)
class ArrayFigures:
    corner: str
    channels: int
    offset_e: float
    dispersion_e: float
    dispersion_noisy_e: float
    mean_threshold_e: float
    rail_codes: int
    hit_rate_channel_hz: float
    hit_rate_array_hz: float


def array(table: dict[str, Spread], lines: CornerLines, generator, channels: int = ARRAY_CHANNELS) -> ArrayFigures:
    """Channels drawn from the seeds' spread, every one on the corner's shared lines."""
    line_difference = lines.for_target(ARRAY_THRESHOLD)
    offsets, clean, noisy, rates = [], [], [], []
    rails = 0
    for _ in range(channels):
        channel = draw_channel(table, generator)
        code = channel.calibrate()
        noisy_code = channel.calibrate(generator)
        noisy_threshold = channel.threshold_e(noisy_code, line_difference)
        offsets.append(channel.offset_e())
        clean.append(channel.threshold_e(code, line_difference))
        noisy.append(noisy_threshold)
        rates.append(noise_hit_rate(channel.enc_e, noisy_threshold, channel.peaking_time))
        rails += code in (0, (1 << BITS) - 1)
    return ArrayFigures(lines.corner, channels, float(np.std(offsets)), float(np.std(clean)), float(np.std(noisy)),
                        float(np.mean(clean)), rails, float(np.mean(rates)), float(np.sum(rates)))


# --- Record -----------------------------------------------------------------

def seed_for(corner: str, record: str) -> int:
    return sum(ord(letter) for letter in corner + record)


def report(samples, shared_lines: dict[str, CornerLines], commit: str, folder: str) -> tuple[str, list]:
    """The record's text, and the s-curve points for the plots."""
    lines = [
        ".. Generated by make model-records from loupe/model_records.py; do not edit.",
        "",
        "Model records",
        "=============",
        "",
        f"The model bench was run over 20 mismatch seeds at each corner (``signoff sim",
        f"signoff/loupe.toml model``, trim core extracted, commit {commit}, runs in",
        f"{folder}), and its channel records fed the s-curves and the array below.",
        "Every figure here comes from the model.",
        "",
    ]
    for corner in CORNERS:
        found = sorted(samples.get(corner, {}))
        missing = sorted(set(range(1, SEEDS + 1)) - set(found))
        lines.append(f"- {corner}: {len(found)} of {SEEDS} seeds"
                     + (f", no record for seeds {', '.join(map(str, missing))}." if missing else "."))
    lines.append("")
    points: list = []
    lines += ["1. S-curves", "-----------", "",
              "Each seed was calibrated with noise, then scanned in charge with the",
              "corner's shared threshold lines set for global thresholds of",
              f"{', '.join(f'{value:g}' for value in SCURVE_THRESHOLDS)} e-, {SCURVE_TRIALS} pulses a point, and the",
              "error-function fit gives the threshold and width. The table gives, for each",
              "corner and threshold, the rms of the fitted thresholds over the seeds, the",
              "worst gap between fitted and model threshold, and the mean fitted width",
              "against the mean ENC.", "",
              "=========  =========  ==========  ==========  ==========  ========",
              "corner     threshold  rms (e-)    worst gap   width (e-)  ENC (e-)",
              "=========  =========  ==========  ==========  ==========  ========"]
    arrays = []
    for corner in CORNERS:
        if corner not in samples:
            continue
        if corner not in shared_lines:
            raise ModelError(f"no shared line difference for corner {corner}")
        generator = np.random.default_rng(seed_for(corner, "scurve"))
        try:
            rows = scurves(samples[corner], shared_lines[corner], points, generator)
        except ScurveError as error:
            lines.append(f"{corner:<9}  s-curve fit failed: {error}")
            continue
        for target in SCURVE_THRESHOLDS:
            chosen = [row for row in rows if row.target_e == target]
            fitted = np.array([row.fitted_threshold_e for row in chosen])
            gap = max(abs(row.fitted_threshold_e - row.model_threshold_e) for row in chosen)
            width = np.mean([row.fitted_width_e for row in chosen])
            enc = np.mean([row.enc_e for row in chosen])
            lines.append(f"{corner:<9}  {target:<9g}  {fitted.std():<10.2f}  {gap:<10.2f}  {width:<10.1f}  {enc:.1f}")
        arrays.append(array(spreads(samples[corner]), shared_lines[corner], np.random.default_rng(seed_for(corner, "array"))))
    lines += ["=========  =========  ==========  ==========  ==========  ========", ""]

    lines += ["2. Array of 10,000 channels", "---------------------------", "",
              "Each channel's parameters (offset at mid-code, follower slopes, the DAC's",
              "unit current and each bit's deviation from its binary weight, the half unit,",
              "gain, peaking time, ENC and the noise seen by the search) were drawn from",
              "the spread of the 20 seeds at the corner, calibrated with and",
              "without noise, and every channel of a corner got the one line difference",
              f"that sets the nominal channel to {ARRAY_THRESHOLD:g} e- (benches/threshold_lines.toml).",
              "The noise-hit rate is Rice's rate at each channel's own noisy threshold,",
              "summed over the array.", "",
              "=========  ===========  ===========  ===========  ==========  =====  ==========  ===========",
              "corner     offset (e-)  disp. (e-)   noisy (e-)   mean (e-)   rails  rate (Hz)   array (MHz)",
              "=========  ===========  ===========  ===========  ==========  =====  ==========  ==========="]
    for figures in arrays:
        lines.append(f"{figures.corner:<9}  {figures.offset_e:<11.1f}  {figures.dispersion_e:<11.2f}  "
                     f"{figures.dispersion_noisy_e:<11.2f}  {figures.mean_threshold_e:<10.1f}  "
                     f"{figures.rail_codes:<5d}  {figures.hit_rate_channel_hz:<10.0f}  "
                     f"{figures.hit_rate_array_hz / 1e6:.0f}")
    lines += ["=========  ===========  ===========  ===========  ==========  =====  ==========  ===========", ""]

    lines += ["3. Offset budget", "----------------", "",
              "The budget adds the blocks' offsets at the discriminator input in quadrature,",
              "from the kit's threshold mismatch and each device's area, and is set beside",
              "the rms offset at mid-code of the seeds.", ""]
    for corner in CORNERS:
        if corner not in samples:
            continue
        channels = list(samples[corner].values())
        gain = np.mean([channel.gain_v_per_e for channel in channels])
        measured = np.std([channel.offset_e() for channel in channels], ddof=1)
        budget = offset_spread(OFFSET_DEVICES, np.mean([channel.line_gain for channel in channels]))
        parts = ", ".join(f"{name} {value / gain:.0f}" for name, value in budget.items() if name != "total")
        lines.append(f"- {corner}: budget {budget['total'] / gain:.0f} e- ({parts}), seeds {measured:.0f} e-.")
    lines.append("")
    return "\n".join(lines), points


def write_points(points, path: Path, target: float = ARRAY_THRESHOLD) -> None:
    """S-curve points at one global threshold, as the datasheet plots them."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "charge_e", "probability"])
        for corner, seed, threshold, charge, fraction in points:
            if threshold == target:
                writer.writerow([corner, seed, f"{charge:.3f}", f"{fraction:.5f}"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.model_records",
                                     description="S-curves and array dispersion from the model bench's channel records.")
    parser.add_argument("folder", type=Path, help="run folder of the model bench (spec/model)")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--points", type=Path, required=True, help="CSV of the s-curve points at 400 e-")
    parser.add_argument("--lines", type=Path, default=LINES_FILE, help="shared threshold lines of each corner")
    arguments = parser.parse_args(argv)
    try:
        samples = read_samples(arguments.folder)
        text, points = report(samples, read_lines(arguments.lines), arguments.commit, str(arguments.folder))
    except (ModelError, ScurveError, TrimError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    write_points(points, arguments.points)
    return 0


if __name__ == "__main__":
    sys.exit(main())
