# ----------------------------------------------------------------------------
# model.py    Channel model from block figures of one sample
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls
from scipy.special import beta

from loupe.noise import integrated_noise
from loupe.pulse import measure_pulse
from loupe.records import RecordError, read_record
from loupe.trim import (ELECTRON, INJECTION_FARAD, KIT_CELLS, LINE_LEVEL, ROOT, VT_STEP, TrimError,
                        corner_lines, fill_deck, run_ngspice)

BITS = 7
CODES = 1 << BITS
MID_CODE = CODES // 2
SAMPLES_PER_BIT = 8
KEEP_VOTES = 5
PULSE_ELECTRONS = 2000.0
INJECTION_TIME = 1.0005e-6
ORDER = 2


class ModelError(ValueError):
    """Block figures that are missing, garbled or outside what the model holds."""


# --- CR-RC^n chain ----------------------------------------------------------

def peak_factor(order: int = ORDER) -> float:
    """Peak of (t/tau)^n / n! exp(-t/tau), reached at t = n tau."""
    return order ** order * math.exp(-order) / math.factorial(order)


def shaping_time(peaking_time: float, order: int = ORDER) -> float:
    return peaking_time / order


def chain_gain(feedback_farad: float, shaper_gain: float, order: int = ORDER) -> float:
    """Peak volts per electron: q / Cf through the shaper's gain and peak factor."""
    return ELECTRON / feedback_farad * shaper_gain * peak_factor(order)


def crrc_pulse(time, charge_e: float, gain_v_per_e: float, peaking_time: float, order: int = ORDER):
    """Pulse of a charge at t = 0, peaking at gain * charge after peaking_time."""
    tau = shaping_time(peaking_time, order)
    x = np.clip(np.asarray(time, dtype=float), 0.0, None) / tau
    shape = x ** order * np.exp(-x) / math.factorial(order) / peak_factor(order)
    return charge_e * gain_v_per_e * shape


# --- Equivalent noise charge ------------------------------------------------
# With the pulse of a unit charge normalised to a peak of 1, its spectrum is
# |W|^2 = tau^2 / (1 + x^2)^(n+1) / p^2 with x = 2 pi f tau, so each term is
# an integral of x^(2a) / (1 + x^2)^(n+1) over x, which is a beta function.

def _moment(power: int, order: int) -> float:
    a = power / 2
    return beta(a + 0.5, order + 1 - a - 0.5) / 2


def noise_indices(order: int = ORDER) -> tuple[float, float, float]:
    """Series, parallel and 1/f coefficients of ENC^2 q^2 for a CR-RC^n shaper.

    ENC^2 q^2 = series * e_n^2 C^2 / tau + parallel * i_n^2 tau + flicker * A_f C^2
    with one-sided densities e_n^2 (V^2/Hz), i_n^2 (A^2/Hz) and A_f / f (V^2/Hz).
    """
    p2 = peak_factor(order) ** 2
    series = _moment(2, order) / (2 * math.pi * p2)
    parallel = _moment(0, order) / (2 * math.pi * p2)
    flicker = 1 / (2 * order * p2)
    return series, parallel, flicker


@dataclass(frozen=True)
class NoiseTerms:
    series: float        # e_n^2 C^2, C^2 V^2 / Hz
    parallel: float      # i_n^2, A^2 / Hz
    flicker: float       # A_f C^2, C^2 V^2

    def enc_parts(self, peaking_time: float, order: int = ORDER) -> dict[str, float]:
        """ENC of each term in electrons."""
        tau = shaping_time(peaking_time, order)
        series, parallel, flicker = noise_indices(order)
        return {
            "series":   math.sqrt(max(series * self.series / tau, 0.0)) / ELECTRON,
            "parallel": math.sqrt(max(parallel * self.parallel * tau, 0.0)) / ELECTRON,
            "flicker":  math.sqrt(max(flicker * self.flicker, 0.0)) / ELECTRON,
        }

    def enc(self, peaking_time: float, order: int = ORDER) -> float:
        return math.sqrt(sum(part ** 2 for part in self.enc_parts(peaking_time, order).values()))


def fit_noise_terms(frequency, input_density, injection_farad: float = INJECTION_FARAD,
                    band: tuple[float, float] = (3e4, 1e7)) -> NoiseTerms:
    """Series, parallel and 1/f terms from the input-referred density of .noise.

    ngspice refers the output noise to the step source, which reaches the input
    through the injection capacitor, so the equivalent input current density is
    that density times 2 pi f C_inj. Its square is i_n^2 + (2 pi)^2 (A_f C^2 f +
    e_n^2 C^2 f^2), fitted in relative terms and without negative terms inside
    the band where the channel's own gain refers the noise well.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(input_density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise ModelError("fewer than 6 noise points inside the fitting band")
    if np.any(~np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise ModelError("the input noise density must be positive and finite")
    f = frequency[inside]
    current2 = (density[inside] * 2 * math.pi * f * injection_farad) ** 2
    basis = np.column_stack([np.ones_like(f), (2 * math.pi) ** 2 * f, (2 * math.pi) ** 2 * f ** 2])
    weights = 1 / current2
    solution, _ = nnls(basis * weights[:, None], np.ones_like(f))
    parallel, flicker, series = (float(value) for value in solution)
    return NoiseTerms(series=series, parallel=parallel, flicker=flicker)


def noise_hit_rate(enc_e: float, threshold_e: float, peaking_time: float) -> float:
    """Rice's rate of noise crossings of a CR-RC2 output: sqrt(3)/(pi t_p) exp(-Q^2/2 ENC^2)."""
    if enc_e <= 0 or peaking_time <= 0:
        raise ModelError("ENC and peaking time must be positive")
    return math.sqrt(3) / (math.pi * peaking_time) * math.exp(-threshold_e ** 2 / (2 * enc_e ** 2))


# --- Offset spread by block -------------------------------------------------
# Pelgrom's law with the kit's threshold mismatch per device (sigma VT times
# root area, SKY130 device models, mismatch parameters), referred to the
# discriminator input by each block's gain.

A_VT = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}


@dataclass(frozen=True)
class MatchedDevices:
    block: str
    device: str
    area_um2: float          # of one device
    count: int               # devices whose mismatch adds
    gain: float              # to the discriminator input
    through_lines: bool = False

    def sigma(self, line_gain: float) -> float:
        gain = self.gain * (line_gain if self.through_lines else 1.0)
        return A_VT[self.device] / math.sqrt(self.area_um2) * math.sqrt(self.count) * gain


def offset_spread(devices, line_gain: float) -> dict[str, float]:
    """Offset sigma of each block at the discriminator input, and their sum in quadrature."""
    blocks: dict[str, float] = {}
    for group in devices:
        blocks[group.block] = math.hypot(blocks.get(group.block, 0.0), group.sigma(line_gain))
    blocks["total"] = math.sqrt(sum(value ** 2 for value in blocks.values()))
    return blocks


# The shaper2 pair sees the gain of the lines. Each load diode carries a fixed
# share of the tail, so its VT adds straight to the output. The discriminator
# loads are referred by gm_load / gm_pair, about 0.3 with a weak-inversion
# pair and strong-inversion loads at equal current.
OFFSET_DEVICES = (
    MatchedDevices("shaper2 pair",   "pfet_01v8_lvt", 40.0, 2, 1.0, through_lines=True),
    MatchedDevices("shaper2 loads",  "pfet_01v8_lvt", 49.0, 4, 1.0),
    MatchedDevices("followers",      "pfet_01v8_lvt", 50.0, 2, 1.0),
    MatchedDevices("discriminator",  "nfet_01v8",      6.0, 2, 1.0),
    MatchedDevices("discriminator",  "pfet_01v8_lvt", 12.0, 2, 0.3),
)


# --- Trim transfer ----------------------------------------------------------
# Each follower shifts by its own n Ut ln I. The DAC steers bit k's current
# I_k to the n follower when the bit is set and to the p follower when clear,
# on top of a fixed current on each side, and the half unit goes to the p side
# while cal = 1. Currents are in units of the fixed current.

def code_bits(code) -> np.ndarray:
    code = np.asarray(code, dtype=int)
    if np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"a trim code must lie in 0..{CODES - 1}")
    return ((code[..., None] >> np.arange(BITS)) & 1).astype(float)


@dataclass(frozen=True)
class TrimTransfer:
    offset: float                 # V
    slope_p: float                # V per e-fold of the p follower current
    slope_n: float                # V per e-fold of the n follower current
    bit_currents: tuple           # I_k / I_fixed, LSB first
    half_current: float = 0.0     # half unit / I_fixed

    def level(self, code, cal: bool = False):
        """v(dp) - v(dn) at the given code: offset + s_p ln I_A - s_n ln I_B."""
        bits = code_bits(code)
        weights = np.asarray(self.bit_currents)
        current_p = 1 + ((1 - bits) * weights).sum(-1) + (self.half_current if cal else 0.0)
        current_n = 1 + (bits * weights).sum(-1)
        return self.offset + self.slope_p * np.log(current_p) - self.slope_n * np.log(current_n)

    def levels(self, cal: bool = False) -> np.ndarray:
        return self.level(np.arange(CODES), cal)

    def steps(self) -> np.ndarray:
        return np.diff(self.levels())

    def lsb(self) -> float:
        """Mean step magnitude over the range."""
        levels = self.levels()
        return abs(levels[-1] - levels[0]) / (CODES - 1)

    def nonlinearity(self) -> tuple[float, float]:
        """Worst integral and differential nonlinearity in LSB, against the end-point line."""
        levels = self.levels()
        line = np.linspace(levels[0], levels[-1], CODES)
        lsb = self.lsb()
        integral = np.max(np.abs(levels - line)) / lsb
        differential = np.max(np.abs(np.abs(self.steps()) / lsb - 1))
        return float(integral), float(differential)


def transfer_codes() -> list[int]:
    """All off, all on, each bit alone and each bit cleared from all on."""
    single = [1 << bit for bit in range(BITS)]
    return [0, CODES - 1] + single + [CODES - 1 - value for value in single]


def fit_transfer(codes, levels, level_cal: float | None = None) -> TrimTransfer:
    """Offset, slopes and bit currents from levels at several codes.

    The half unit follows from the cal level at mid-code, given the rest.
    """
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.size < BITS + 3:
        raise ModelError(f"the transfer needs at least {BITS + 3} levels, one per code")
    if len(set(codes.tolist())) != codes.size:
        raise ModelError("each code may be given once")
    span = levels[codes == 0][0] - levels[codes == CODES - 1][0] if {0, CODES - 1} <= set(codes.tolist()) else None
    if span is None or span <= 0:
        raise ModelError("levels at codes 0 and 127 are needed, falling with the code")

    bits = code_bits(codes)

    def model(parameters):
        offset, slope_p, slope_n = parameters[:3]
        weights = np.exp(parameters[3:])
        current_p = 1 + ((1 - bits) * weights).sum(-1)
        current_n = 1 + (bits * weights).sum(-1)
        return offset + slope_p * np.log(current_p) - slope_n * np.log(current_n)

    start = np.r_[0.0, 0.04, 0.04, np.log(0.01 * 2.0 ** np.arange(BITS))]
    solution = least_squares(lambda parameters: model(parameters) - levels, start, x_scale="jac")
    if not solution.success:
        raise ModelError(f"the transfer fit did not converge: {solution.message}")
    offset, slope_p, slope_n = (float(value) for value in solution.x[:3])
    transfer = TrimTransfer(offset, slope_p, slope_n, tuple(float(value) for value in np.exp(solution.x[3:])))

    if level_cal is None:
        return transfer
    bits_mid = code_bits(MID_CODE)
    weights = np.asarray(transfer.bit_currents)
    current_p = 1 + ((1 - bits_mid) * weights).sum()
    current_n = 1 + (bits_mid * weights).sum()
    needed = math.exp((level_cal - offset + slope_n * math.log(current_n)) / slope_p)
    return TrimTransfer(offset, slope_p, slope_n, transfer.bit_currents, needed - current_p)


# --- Search -----------------------------------------------------------------

def successive_approximation(fires, bits: int = BITS) -> int:
    """MSB first: set the bit, keep it when the channel fires at cal = 1."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if fires(trial):
            code = trial
    return code


def majority(margin: float, noise_sigma: float, generator, samples: int = SAMPLES_PER_BIT,
             keep: int = KEEP_VOTES) -> bool:
    """keep or more of samples noisy looks above the trip point."""
    if noise_sigma == 0:
        return margin > 0
    looks = margin + noise_sigma * generator.standard_normal(samples)
    return int(np.count_nonzero(looks > 0)) >= keep


# --- Channel ----------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    transfer: TrimTransfer
    trip_level: float            # V at the discriminator input, cal = 0
    gain_v_per_e: float          # charge gain at the discriminator input
    peaking_time: float          # s
    enc_e: float                 # integrated .noise over the gain
    search_noise_v: float        # rms at the discriminator input while cal = 1
    line_gain: float             # vt1 - vt2 to the discriminator input

    def margin(self, code: int, cal: bool) -> float:
        """Rest level above the trip point; positive fires."""
        return float(self.transfer.level(code, cal)) - self.trip_level

    def threshold_e(self, code: int, line_difference: float) -> float:
        """Charge that fires at vt1 - vt2 = line_difference: (lines x line gain + trip - rest) / gain."""
        return (line_difference * self.line_gain - self.margin(code, cal=False)) / self.gain_v_per_e

    def calibrate(self, generator=None) -> int:
        """Trim code of the search, noise-free without a generator."""
        if generator is None:
            return successive_approximation(lambda code: self.margin(code, cal=True) > 0)
        return successive_approximation(
            lambda code: majority(self.margin(code, cal=True), self.search_noise_v, generator))

    def offset_e(self) -> float:
        """Offset at mid-code in electrons; positive fires at rest."""
        return self.margin(MID_CODE, cal=False) / self.gain_v_per_e


# --- Block figures ----------------------------------------------------------

DECK = ROOT / "benches" / "model_blocks.sp"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LEVEL = re.compile(rf"^level\s+(\d+)\s+{NUMBER}\s*$", re.M)
SPAN = 0.025
TRIP_STEPS = 8
RAMP_HALF = 0.4e-3
RAMP_HOLD = 2e-6
RAMP_END = 52e-6
RAMP_STEP = 50e-9


def block_deck(header: str, netlist: str, vdd: float, template: Path = DECK,
               cells: str = KIT_CELLS) -> str:
    values = {
        "HEADER": header,
        "NETLIST": netlist,
        "CHANNEL": str(ROOT / "netlist" / "loupe_channel.spice"),
        "SENSOR": str(ROOT / "benches" / "sensor.spice"),
        "CELLS": cells,
        "VDD": f"{vdd:g}",
        "HALF": f"{vdd / 2:g}",
        "LINE": f"{LINE_LEVEL:g}",
        "VT_STEP": f"{VT_STEP:g}",
        "VOLTS_PER_E": f"{ELECTRON / INJECTION_FARAD:.7g}",
        "PULSE_STEP": f"{PULSE_ELECTRONS * ELECTRON / INJECTION_FARAD:.7g}",
        "SPAN": f"{SPAN:g}",
        "SPAN2": f"{2 * SPAN:g}",
        "TRIP_STEPS": str(TRIP_STEPS),
        "RAMP_HALF": f"{RAMP_HALF:g}",
        "RAMP_HOLD": f"{RAMP_HOLD:g}",
        "RAMP_END": f"{RAMP_END:g}",
        "RAMP_STEP": f"{RAMP_STEP:g}",
        "CODES": " ".join(str(code) for code in transfer_codes()),
    }
    return fill_deck(template, values, ModelError)


def printed_levels(text: str) -> dict[int, float]:
    levels = {}
    for code, value in LEVEL.findall(text):
        if int(code) in levels:
            raise ModelError(f"code {code} printed twice")
        levels[int(code)] = float(value)
    missing = sorted(set(transfer_codes()) - set(levels))
    if missing:
        raise ModelError(f"no level printed for codes {missing}")
    return levels


def printed_value(text: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*{NUMBER}\s*$", text, re.M)
    if not found:
        raise ModelError(f"ngspice printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def channel_from_run(text: str, folder: Path) -> tuple[Channel, dict[str, float]]:
    """The sample's channel from the deck's printout and records."""
    levels = printed_levels(text)
    codes = sorted(levels)
    transfer = fit_transfer(codes, [levels[code] for code in codes], printed_value(text, "level_cal"))
    line_gain = printed_value(text, "line_gain")
    trip_mid = printed_value(text, "trip_mid")
    if abs(trip_mid) >= SPAN * (1 - 2.0 ** (1 - TRIP_STEPS)):
        raise ModelError(f"the trip point lies outside +-{SPAN * 1e3:g} mV of line difference")
    trip_rise = printed_value(text, "trip_rise")
    if abs(trip_rise - trip_mid) >= 0.9 * RAMP_HALF:
        raise ModelError(f"the rising trip lies at the end of the ramp ({(trip_rise - trip_mid) * 1e3:.3f} mV)")
    level_mid = printed_value(text, "level_mid")

    record = read_record(folder / "pulse.txt", min_rows=10)
    pulse = measure_pulse(record.scale, record["vdisc"], "positive", INJECTION_TIME, PULSE_ELECTRONS)
    gain = pulse.gain_uv_per_e * 1e-6
    if gain <= 0:
        raise ModelError("the pulse has no positive peak")

    noise = read_record(folder / "noise.txt", min_rows=20)
    search = read_record(folder / "noise_cal.txt", min_rows=20)
    enc_e = integrated_noise(noise.scale, noise["onoise_spectrum"]) / gain
    terms = fit_noise_terms(noise.scale, noise["inoise_spectrum"])

    # The fitted transfer reproduces level_mid, and the rising trip lies
    # trip_rise of line difference below it.
    trip_level = level_mid - trip_rise * line_gain
    channel = Channel(transfer, trip_level, gain, pulse.peaking_time, enc_e,
                      integrated_noise(search.scale, search["onoise_spectrum"]), line_gain)
    parts = terms.enc_parts(pulse.peaking_time)
    extra = {
        "line_gain": line_gain,
        "level_mid_mv": level_mid * 1e3,
        "hysteresis_share_e": (trip_mid - trip_rise) * line_gain / gain,
        "fit_mid_error_uv": (float(transfer.level(MID_CODE)) - level_mid) * 1e6,
        "enc_terms_e": terms.enc(pulse.peaking_time),
        "enc_series_e": parts["series"],
        "enc_parallel_e": parts["parallel"],
        "enc_flicker_e": parts["flicker"],
        "offset_budget_e": offset_spread(OFFSET_DEVICES, line_gain)["total"] / gain,
    }
    return channel, extra


def figures(channel: Channel, seed: int, line_difference: float) -> dict[str, float]:
    """Figures of a sample at the corner's shared line difference."""
    code = channel.calibrate()
    noisy_code = channel.calibrate(np.random.default_rng(seed))
    threshold = channel.threshold_e(code, line_difference)
    integral, differential = channel.transfer.nonlinearity()
    return {
        "threshold_e":          threshold,
        "threshold_noisy_e":    channel.threshold_e(noisy_code, line_difference),
        "noise_hit_rate_hz":    noise_hit_rate(channel.enc_e, threshold, channel.peaking_time),
        "trim_code":            code,
        "trim_code_noisy":      noisy_code,
        "offset_untrimmed_e":   channel.offset_e(),
        "gain_uv_per_e":        channel.gain_v_per_e * 1e6,
        "peaking_ns":           channel.peaking_time * 1e9,
        "enc_e":                channel.enc_e,
        "search_noise_e":       channel.search_noise_v / channel.gain_v_per_e,
        "lsb_e":                channel.transfer.lsb() / channel.gain_v_per_e,
        "half_step_lsb":        (float(channel.transfer.level(MID_CODE, True) - channel.transfer.level(MID_CODE)))
                                / channel.transfer.lsb(),
        "inl_lsb":              integral,
        "dnl_lsb":              differential,
        "slope_p_mv":           channel.transfer.slope_p * 1e3,
        "slope_n_mv":           channel.transfer.slope_n * 1e3,
    }


def save_channel(channel: Channel, path: Path) -> None:
    path.write_text(json.dumps(asdict(channel), indent=1) + "\n")


def load_channel(path: Path) -> Channel:
    try:
        data = json.loads(Path(path).read_text())
        transfer = TrimTransfer(**{**data["transfer"], "bit_currents": tuple(data["transfer"]["bit_currents"])})
        return Channel(**{**data, "transfer": transfer})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a channel record ({error})") from error


def sample_seed(corner: str, seed: int) -> int:
    """Fixed generator seed for a corner and mismatch sample."""
    return seed * 1000 + sum(ord(letter) for letter in corner)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.model",
                                     description="Channel model of one mismatch sample, as a sign-off bench.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through the sign-off bench", file=sys.stderr)
        return 2

    try:
        lines = corner_lines(corner, process, vdd, temp)
        deck = folder / "model_blocks.sp"
        deck.write_text(block_deck(header, netlist, vdd))
        channel, extra = channel_from_run(run_ngspice(deck), folder)
        save_channel(channel, folder / "channel.json")
        result = figures(channel, sample_seed(corner, seed), lines.line_difference_v) | extra
    except (ModelError, TrimError, RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
