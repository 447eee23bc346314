# ----------------------------------------------------------------------------
# measure.py    Bench post-processing entry, prints name = number
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys

from .noise import contributions, device_totals, enc, integrated_noise, rms
from .pulse import linearity, measure_pulse
from .records import read_record
from .scurve import fit_scurve

SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text: str) -> float:
    """A number with an optional SPICE scale suffix (200n, 1.5u, 2meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0)


def report(prefix: str, figures: dict[str, float]) -> None:
    for name, value in figures.items():
        if not math.isnan(value):
            print(f"{prefix}{name} = {value:.6g}")


# --- Kinds ------------------------------------------------------------------

def pulse_figures(path, vector, polarity, injection_time, charge, baseline_start=None,
                  onset_fraction=None, min_rows=10):
    record = read_record(path, min_rows=min_rows)
    result = measure_pulse(record.scale, record[vector], polarity, injection_time, charge,
                           baseline_start, onset_fraction)
    return result, {
        "baseline_v":    result.baseline,
        "amplitude_mv":  result.amplitude * 1e3,
        "peak_time_ns":  result.peak_time * 1e9,
        "peaking_ns":    result.peaking_time * 1e9,
        "gain_uv_per_e": result.gain_uv_per_e,
    }


def run_pulse(arguments):
    _, figures = pulse_figures(arguments.file, arguments.vector, arguments.polarity,
                               arguments.injection_time, arguments.charge,
                               arguments.baseline_start, arguments.onset)
    return figures


def run_noise(arguments):
    record = read_record(arguments.file, min_rows=arguments.min_rows)
    values = record[arguments.vector]

    if arguments.transient:
        return {"rms_uv": rms(values, record.scale) * 1e6}

    gain_uv_per_e = arguments.gain_uv_per_e
    if arguments.pulse_record:
        result, _ = pulse_figures(arguments.pulse_record, arguments.pulse_vector, arguments.polarity,
                                  arguments.injection_time, arguments.charge,
                                  arguments.baseline_start, None)
        gain_uv_per_e = result.gain_uv_per_e
    if gain_uv_per_e is None:
        raise ValueError("ENC needs --gain-uv-per-e or --pulse-record")

    figures = {
        "output_noise_uv": integrated_noise(record.scale, values) * 1e6,
        "gain_uv_per_e":   gain_uv_per_e,
        "enc_e":           enc(record.scale, values, gain_uv_per_e * 1e-6),
    }
    if arguments.sources:
        table = read_record(arguments.sources, min_rows=1)
        row = [table[name][0] for name in table.names]
        shares = contributions(device_totals(table.names, row), gain_uv_per_e * 1e-6)
        figures.update({f"enc_{group}_e": value for group, value in shares.items()})
    return figures


def run_scurve(arguments):
    record = read_record(arguments.file, min_rows=4)
    trials = arguments.trials
    if arguments.trials_vector:
        trials = record[arguments.trials_vector]
    fit = fit_scurve(record.scale, record[arguments.hits], trials)
    return {
        "threshold":       fit.threshold,
        "width":           fit.width,
        "threshold_error": fit.threshold_error,
        "width_error":     fit.width_error,
    }


def run_linearity(arguments):
    if len(arguments.files) != len(arguments.charges):
        raise ValueError(f"{len(arguments.files)} records but {len(arguments.charges)} charges")
    peaks = []
    for path, charge in zip(arguments.files, arguments.charges):
        result, _ = pulse_figures(path, arguments.vector, arguments.polarity,
                                  arguments.injection_time, charge, arguments.baseline_start)
        peaks.append(result.amplitude)
    fit = linearity(arguments.charges, peaks, arguments.through_origin)
    return {
        "slope_uv_per_e":    fit.slope * 1e6,
        "offset_mv":         fit.offset * 1e3,
        "nonlinearity_pct":  fit.nonlinearity_pct,
        "worst_charge_e":    fit.worst_charge,
    }


# --- Command line -----------------------------------------------------------

def pulse_options(parser, vector_flag="--vector", required=True):
    parser.add_argument(vector_flag, default="v(shaper)", help="vector holding the pulse")
    parser.add_argument("--polarity", choices=["positive", "negative"], required=required)
    parser.add_argument("--injection-time", type=spice_number, required=required,
                        help="middle of the injection step (s)")
    parser.add_argument("--baseline-start", type=spice_number, default=None,
                        help="start of the baseline window (s), which ends at injection")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m loupe.measure",
                                  description="Print figures of a bench record as name = number.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--prefix", default="", help="put before every figure name")
    kinds = top.add_subparsers(dest="kind", required=True)

    pulse = kinds.add_parser("pulse", parents=[common], help="baseline, peak, peaking time and gain")
    pulse.add_argument("file")
    pulse_options(pulse)
    pulse.add_argument("--charge", type=spice_number, required=True, help="injected charge (e-)")
    pulse.add_argument("--onset", type=float, default=None,
                       help="measure peaking from this fraction of the peak (0.01) instead of injection")
    pulse.set_defaults(run=run_pulse)

    noise = kinds.add_parser("noise", parents=[common],
                             help="ENC from a .noise density table, or rms of a record")
    noise.add_argument("file")
    noise.add_argument("--vector", default="onoise_spectrum")
    noise.add_argument("--transient", action="store_true", help="the file is a time record: print its rms")
    noise.add_argument("--gain-uv-per-e", type=float, default=None)
    noise.add_argument("--pulse-record", default=None, help="take the gain from this pulse record")
    noise.add_argument("--charge", type=spice_number, default=None, help="charge of the pulse record (e-)")
    noise.add_argument("--min-rows", type=int, default=10)
    noise.add_argument("--sources", default=None,
                       help="noise2 table of integrated device noise: print the ENC of each source group")
    pulse_options(noise, "--pulse-vector", required=False)
    noise.set_defaults(run=run_noise)

    scurve = kinds.add_parser("scurve", parents=[common], help="threshold and width of an s-curve table")
    scurve.add_argument("file")
    scurve.add_argument("--hits", default="hits")
    group = scurve.add_mutually_exclusive_group()
    group.add_argument("--trials", type=float, default=None, help="trials at every point")
    group.add_argument("--trials-vector", default=None, help="column holding the trials of each point")
    scurve.set_defaults(run=run_scurve)

    line = kinds.add_parser("linearity", parents=[common],
                            help="nonlinearity over pulse records at several charges")
    line.add_argument("files", nargs="+")
    pulse_options(line)
    line.add_argument("--charges", type=lambda text: [spice_number(item) for item in text.split(",")],
                      required=True, help="comma-separated charges (e-), one per record")
    line.add_argument("--through-origin", action="store_true")
    line.set_defaults(run=run_linearity)

    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    if arguments.kind == "noise" and arguments.pulse_record:
        missing = [flag for flag, value in (("--polarity", arguments.polarity),
                                            ("--injection-time", arguments.injection_time),
                                            ("--charge", arguments.charge)) if value is None]
        if missing:
            print(f"measure: --pulse-record needs {' '.join(missing)}", file=sys.stderr)
            return 2
    try:
        figures = arguments.run(arguments)
    except ValueError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    report(arguments.prefix, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
