# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the plots configuration's runs
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import pulse_figures
from .noise import integrated_noise
from .pulse import linearity, measure_pulse
from .records import read_record
from .trim import TARGET_ELECTRONS

ROOT = Path(__file__).resolve().parent.parent

CORNERS        = ("tt", "ss_cold", "ff_hot")
VECTOR         = "vdisc"
INJECTION_TIME = 5.0005e-6
TRIM_CODES     = 128
SAMPLE_ROWS    = {"offset": "offset_each_sample", "threshold": "threshold_each_sample"}
VALUE_COLUMNS  = ["row", "where", "value", "unit", "netlist"]
SCURVE_COLUMNS = ["corner", "seed", "charge_e", "probability"]

FIGURE_SIZE = (6.4, 4.2)
DPI         = 100
MAX_BYTES   = 80_000
COLOURS     = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
OUTPUTS     = ("doc/plots", "doc/loupe_trim_layout.png")

COMMIT     = re.compile(r"^[0-9a-f]{7,40}(\+dirty)?$")
EXTRACTED  = re.compile(r"^\*\s*loupe_trim, extracted by", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+loupe_trim\s", re.M | re.I)
SAMPLE     = re.compile(r"^(\w+) sample (\d+)$")


class PlotError(ValueError):
    """A run or record that a plot cannot be made from."""


# --- Provenance -------------------------------------------------------------

@dataclass(frozen=True)
class Source:
    """Where a figure comes from, for its footnote."""

    bench: str
    corners: tuple[str, ...]
    trim_core: str           # extracted, schematic or model
    commit: str

    def footnote(self) -> str:
        corners = _joined(self.corners)
        if self.trim_core == "model":
            return (f"Python model record {self.bench} at {corners}, plotted at commit {self.commit}. "
                    "Made by make plots.")
        blocks = ("Trim core extracted, other blocks schematic" if self.trim_core == "extracted"
                  else "All blocks schematic")
        return (f"signoff sim loupe_plots, bench {self.bench} at {corners}, commit {self.commit}. "
                f"{blocks}. Made by make plots.")


def _joined(words) -> str:
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def revision(root=ROOT) -> str:
    """Short commit, with +dirty for changes other than the plots.

    What make plots writes is left out of the test, so that writing the first
    plot does not mark the others dirty.
    """
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", *(f":(exclude){path}" for path in OUTPUTS))
    return head + "+dirty" * bool(changes)


def run_commit(run) -> str:
    """The commit that make plots stamped on a run folder when it started the run."""
    path = Path(run) / "commit"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file, so the commit of the run is unknown") from None
    lines = text.split()
    if len(lines) != 1 or not COMMIT.match(lines[0]):
        raise PlotError(f"{path}: not one short commit ({text.strip()[:40]!r})")
    return lines[0]


def trim_core(folders) -> str:
    """extracted or schematic, from the cells that signoff gave each run."""
    kinds = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise PlotError(f"{path}: no such file, so the trim core's netlist is unknown") from None
        if EXTRACTED.search(text):
            kinds.add("extracted")
        elif SUBCIRCUIT.search(text):
            kinds.add("schematic")
        else:
            raise PlotError(f"{path}: holds no loupe_trim")
    if not kinds:
        raise PlotError("no run folder to take the trim core's netlist from")
    if len(kinds) > 1:
        raise PlotError("the runs mix the extracted and the schematic trim core")
    return kinds.pop()


def corner_folder(run, bench: str, corner: str) -> Path:
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so {bench} was not run at {corner}")
    return folder


def run_source(run, bench: str, corners) -> Source:
    folders = [corner_folder(run, bench, corner) for corner in corners]
    return Source(bench, tuple(corners), trim_core(folders), run_commit(run))


# --- Run records ------------------------------------------------------------

def charge_records(folder, stem: str) -> dict[int, Path]:
    """STEM_CHARGE.txt records of a folder by charge, smallest first."""
    pattern = re.compile(rf"^{re.escape(stem)}_(\d+)\.txt$")
    found = {int(match.group(1)): path for path in Path(folder).iterdir()
             if (match := pattern.match(path.name))}
    if not found:
        raise PlotError(f"{folder}: no {stem}_CHARGE.txt records")
    return dict(sorted(found.items()))


@dataclass(frozen=True)
class Shape:
    charge: float            # e-
    time: np.ndarray         # s from injection
    signal: np.ndarray       # V above the baseline
    peak: float              # V
    peak_time: float         # s from injection


def read_shape(path, charge: float, vector: str = VECTOR,
               injection_time: float = INJECTION_TIME) -> Shape:
    record = read_record(path, min_rows=10)
    signal = record[vector]
    pulse = measure_pulse(record.scale, signal, "positive", injection_time, charge)
    return Shape(charge, record.scale - injection_time, signal - pulse.baseline,
                 pulse.amplitude, pulse.peak_time - injection_time)


def read_shapes(folder, **options) -> list[Shape]:
    return [read_shape(path, charge, **options) for charge, path in charge_records(folder, "shape").items()]


@dataclass(frozen=True)
class LinearityRun:
    charges: np.ndarray      # e-
    peaks: np.ndarray        # V
    slope: float             # V per e-
    offset: float            # V
    deviation_pct: np.ndarray


def read_linearity(folder, vector: str = VECTOR, injection_time: float = INJECTION_TIME) -> LinearityRun:
    records = charge_records(folder, "lin")
    charges = np.array(list(records), dtype=float)
    peaks = np.array([pulse_figures(path, vector, "positive", injection_time, charge)[0].amplitude
                      for charge, path in records.items()])
    fit = linearity(charges, peaks)
    full_scale = float(np.max(np.abs(peaks)))
    return LinearityRun(charges, peaks, fit.slope, fit.offset, fit.deviations / full_scale * 100)


@dataclass(frozen=True)
class NoiseRun:
    frequency: np.ndarray    # Hz
    density: np.ndarray      # V/sqrt(Hz)
    rms: float               # V over the whole record


def read_noise(path, vector: str = "onoise_spectrum") -> NoiseRun:
    record = read_record(path, min_rows=10)
    density = record[vector]
    return NoiseRun(record.scale, density, integrated_noise(record.scale, density))


def read_transfer(path) -> np.ndarray:
    """Output difference (V) of each trim code, 0 first."""
    record = read_record(path, min_rows=2)
    codes, levels = record["code"], record["level"]
    if not np.array_equal(codes, np.arange(TRIM_CODES)):
        raise PlotError(f"{path}: codes are not 0 to {TRIM_CODES - 1} in order "
                        f"({codes.size} rows from {codes[0]:g} to {codes[-1]:g})")
    return levels


# --- Tables -----------------------------------------------------------------

def read_table(path, columns) -> list[tuple[int, list[str]]]:
    """Rows of a CSV file whose header must be exactly columns, with line numbers."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise PlotError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise PlotError(f"{path}: last line has no newline, the file is truncated")

    lines = list(csv.reader(text.splitlines()))
    if [field.strip() for field in lines[0]] != list(columns):
        raise PlotError(f"{path}: header is {','.join(lines[0])}, expected {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, expected {len(columns)}")
        rows.append((number, [field.strip() for field in fields]))
    if not rows:
        raise PlotError(f"{path}: header but no rows")
    return rows


def _finite(path, number: int, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: line {number} has a non-numeric value {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {number} has a non-finite value")
    return value


def _by_corner(table: dict) -> dict:
    known = [corner for corner in CORNERS if corner in table]
    return {corner: table[corner] for corner in known + sorted(set(table) - set(known))}


def read_samples(path) -> dict[str, dict[str, dict[int, float]]]:
    """Per-sample trim figures of a values.csv: {offset|threshold: {corner: {sample: e-}}}."""
    found = {kind: {} for kind in SAMPLE_ROWS}
    kinds = {row: kind for kind, row in SAMPLE_ROWS.items()}
    for number, (row, where, value, _, _) in read_table(path, VALUE_COLUMNS):
        if row not in kinds:
            continue
        match = SAMPLE.match(where)
        if not match:
            raise PlotError(f"{path}: line {number} gives {row} at {where!r}, not at one sample")
        corner, sample = match.group(1), int(match.group(2))
        samples = found[kinds[row]].setdefault(corner, {})
        if sample in samples:
            raise PlotError(f"{path}: line {number} repeats {row} of {corner} sample {sample}")
        samples[sample] = _finite(path, number, value)

    missing = [SAMPLE_ROWS[kind] for kind, table in found.items() if not table]
    if missing:
        raise PlotError(f"{path}: no rows {' or '.join(missing)}, so it holds no figure of each sample; "
                        "it must come from a trim run of signoff/plots/loupe_plots.toml")
    offsets, thresholds = found["offset"], found["threshold"]
    if {corner: set(table) for corner, table in offsets.items()} != \
       {corner: set(table) for corner, table in thresholds.items()}:
        raise PlotError(f"{path}: the offset and threshold rows hold different corners or samples")
    short = [corner for corner, table in offsets.items() if len(table) < 2]
    if short:
        raise PlotError(f"{path}: fewer than 2 samples at {', '.join(short)}")
    return {kind: _by_corner(table) for kind, table in found.items()}


def samples_run(values) -> Path:
    """Run folder of a values.csv, which signoff writes into RUN/spec."""
    path = Path(values).resolve()
    if path.parent.name != "spec":
        raise PlotError(f"{values}: not in the spec folder of a run")
    return path.parent.parent


@dataclass(frozen=True)
class Curve:
    charge: np.ndarray       # e-
    probability: np.ndarray


def read_scurves(path) -> dict[str, dict[int, Curve]]:
    """Hit probability against charge for each corner and seed, charge rising."""
    points = {}
    for number, (corner, seed, charge, probability) in read_table(path, SCURVE_COLUMNS):
        if not re.fullmatch(r"\w+", corner):
            raise PlotError(f"{path}: line {number} has no corner name")
        if not re.fullmatch(r"\d+", seed):
            raise PlotError(f"{path}: line {number} has a seed {seed!r} that is not a whole number")
        value = _finite(path, number, probability)
        if not 0 <= value <= 1:
            raise PlotError(f"{path}: line {number} has a probability {value:g} outside 0 to 1")
        points.setdefault(corner, {}).setdefault(int(seed), []).append(
            (_finite(path, number, charge), value))

    curves = {}
    for corner, seeds in points.items():
        for seed, pairs in seeds.items():
            pairs.sort()
            charges = np.array([charge for charge, _ in pairs])
            if charges.size < 2:
                raise PlotError(f"{path}: {corner} seed {seed} has fewer than 2 points")
            if np.any(np.diff(charges) == 0):
                raise PlotError(f"{path}: {corner} seed {seed} repeats a charge")
            curves.setdefault(corner, {})[seed] = Curve(charges, np.array([value for _, value in pairs]))
    return _by_corner(curves)


# --- Figures ----------------------------------------------------------------

def _pyplot():
    """matplotlib, imported only here so that the readers run without it."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; make plot-setup installs it") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({
        "font.size":        8,
        "axes.titlesize":   8,
        "axes.grid":        True,
        "grid.color":       "0.88",
        "grid.linewidth":   0.5,
        "lines.linewidth":  1.0,
        "legend.fontsize":  7,
        "legend.frameon":   False,
    })
    return pyplot


def _figure(columns: int = 1, share_y: bool = False):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, sharey=share_y,
                                   layout="constrained", squeeze=False)
    # Room at the bottom for the footnote, which the layout does not see
    figure.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return figure, list(axes[0])


def _save(figure, source: Source, out) -> int:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.text(0.01, 0.012, source.footnote(), fontsize=6, color="0.35", ha="left", va="bottom")
    figure.savefig(out, dpi=DPI, metadata={"Software": None})
    _pyplot().close(figure)
    size = out.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{out}: {size} bytes, more than {MAX_BYTES}")
    return size


def plot_pulses(shapes: dict[str, list[Shape]], source: Source, out) -> int:
    figure, axes = _figure(len(shapes), share_y=True)
    pyplot = _pyplot()
    shades = pyplot.get_cmap("viridis")
    for axis, (corner, corner_shapes) in zip(axes, shapes.items()):
        for index, shape in enumerate(corner_shapes):
            shown = (shape.time > -0.2e-6) & (shape.time < 1.5e-6)
            axis.plot(shape.time[shown] * 1e9, shape.signal[shown] * 1e3,
                      color=shades(index / max(len(corner_shapes) - 1, 1) * 0.85),
                      label=f"{shape.charge:g} e-")
        axis.set_title(corner)
        axis.set_xlabel("time from injection (ns)")
    axes[0].set_ylabel("vdisc above baseline (mV)")
    axes[0].legend(loc="upper right")
    figure.suptitle("Pulse at the discriminator input", fontsize=9)
    return _save(figure, source, out)


def plot_linearity(runs: dict[str, LinearityRun], source: Source, out) -> int:
    figure, (peaks, deviations) = _figure(2)
    for corner, run in runs.items():
        colour = COLOURS.get(corner)
        line = np.linspace(0, run.charges.max(), 50)
        peaks.plot(run.charges, run.peaks * 1e3, "o", color=colour, markersize=3,
                   label=f"{corner}, {run.slope * 1e6:.1f} µV/e-")
        peaks.plot(line, (run.slope * line + run.offset) * 1e3, color=colour, linewidth=0.6)
        deviations.plot(run.charges, run.deviation_pct, "o-", color=colour, markersize=3, label=corner)
    peaks.set_xlabel("charge (e-)")
    peaks.set_ylabel("peak of vdisc (mV)")
    peaks.set_title("Peak against charge")
    peaks.legend(loc="upper left")
    deviations.axhline(0, color="0.5", linewidth=0.6)
    deviations.set_xlabel("charge (e-)")
    deviations.set_ylabel("deviation from the line (% of the largest peak)")
    deviations.set_title("Deviation from the fitted line")
    return _save(figure, source, out)


def plot_noise(runs: dict[str, NoiseRun], source: Source, out) -> int:
    figure, (axis,) = _figure()
    for corner, run in runs.items():
        axis.loglog(run.frequency, run.density * 1e9, color=COLOURS.get(corner),
                    label=f"{corner}, {run.rms * 1e3:.2f} mV rms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/√Hz)")
    axis.set_title("Noise density at the discriminator input (vdisc)")
    axis.grid(True, which="minor", color="0.94", linewidth=0.4)
    low = min(run.frequency[0] for run in runs.values())
    high = max(run.frequency[-1] for run in runs.values())
    axis.legend(loc="lower left", title=f"integrated from {_hertz(low)} to {_hertz(high)}", title_fontsize=7)
    return _save(figure, source, out)


def _hertz(value: float) -> str:
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


def plot_transfer(levels: dict[str, np.ndarray], source: Source, out) -> int:
    figure, (transfer, steps) = _figure(2)
    codes = np.arange(TRIM_CODES)
    for corner, level in levels.items():
        colour = COLOURS.get(corner)
        transfer.plot(codes, level * 1e3, color=colour, label=corner)
        steps.plot(codes[1:], np.diff(level) * 1e3, color=colour, linewidth=0.7, label=corner)
    transfer.set_xlabel("trim code")
    transfer.set_ylabel("v(dp) - v(dn) (mV)")
    transfer.set_title("Output difference against code")
    transfer.legend(loc="upper right")
    steps.axhline(0, color="0.5", linewidth=0.6)
    steps.set_xlabel("trim code")
    steps.set_ylabel("step from the code below (mV)")
    steps.set_title("Step size")
    return _save(figure, source, out)


def plot_spread(samples, source: Source, out) -> int:
    figure, (before, after) = _figure(2)
    panels = ((before, samples["offset"], "offset before trim (e-)", "Before trim"),
              (after, samples["threshold"], "threshold after trim (e-)", "After trim"))
    for axis, table, label, title in panels:
        for position, (corner, values) in enumerate(table.items()):
            numbers = np.array([values[sample] for sample in sorted(values)])
            spread = np.linspace(-0.2, 0.2, numbers.size)
            axis.plot(position + spread, numbers, "o", color=COLOURS.get(corner), markersize=3)
            axis.annotate(f"σ {np.std(numbers, ddof=1):.1f} e-", (position, 1.0),
                          xycoords=("data", "axes fraction"), xytext=(0, -4), textcoords="offset points",
                          ha="center", va="top", fontsize=7)
        axis.set_xticks(range(len(table)), list(table))
        axis.set_xlim(-0.6, len(table) - 0.4)
        axis.set_ylabel(label)
        axis.set_title(title)
    before.axhline(0, color="0.5", linewidth=0.6)
    after.axhline(TARGET_ELECTRONS, color="0.5", linewidth=0.6)
    for axis in (before, after):
        low, high = axis.get_ylim()
        axis.set_ylim(low, high + 0.12 * (high - low))
    count = {len(values) for values in samples["threshold"].values()}
    figure.suptitle(f"Threshold over {'/'.join(map(str, sorted(count)))} mismatch samples "
                    f"(target {TARGET_ELECTRONS:g} e-)", fontsize=9)
    return _save(figure, source, out)


def plot_scurves(curves: dict[str, dict[int, Curve]], source: Source, out) -> int:
    figure, axes = _figure(len(curves), share_y=True)
    for axis, (corner, seeds) in zip(axes, curves.items()):
        for curve in seeds.values():
            axis.plot(curve.charge, curve.probability, color=COLOURS.get(corner, "black"),
                      linewidth=0.6, alpha=0.6)
        axis.set_title(f"{corner}, {len(seeds)} seeds")
        axis.set_xlabel("charge (e-)")
    axes[0].set_ylabel("hit probability")
    axes[0].set_ylim(-0.02, 1.02)
    figure.suptitle("Hit probability against charge", fontsize=9)
    return _save(figure, source, out)


# --- Kinds ------------------------------------------------------------------

def _corner_list(text: str) -> tuple[str, ...]:
    corners = tuple(word.strip() for word in text.split(",") if word.strip())
    if not corners:
        raise argparse.ArgumentTypeError("no corner given")
    return corners


def make_pulses(arguments):
    shapes = {corner: read_shapes(corner_folder(arguments.run, "pulse_shapes", corner))
              for corner in arguments.corners}
    for corner, corner_shapes in shapes.items():
        for shape in corner_shapes:
            print(f"pulse_shapes {corner} {shape.charge:g} e-: peak {shape.peak * 1e3:.2f} mV "
                  f"at {shape.peak_time * 1e9:.0f} ns")
    return plot_pulses(shapes, run_source(arguments.run, "pulse_shapes", arguments.corners), arguments.out)


def make_linearity(arguments):
    runs = {corner: read_linearity(corner_folder(arguments.run, "linearity", corner))
            for corner in arguments.corners}
    for corner, run in runs.items():
        worst = int(np.argmax(np.abs(run.deviation_pct)))
        print(f"linearity {corner}: slope {run.slope * 1e6:.2f} uV/e-, worst deviation "
              f"{run.deviation_pct[worst]:+.2f} % at {run.charges[worst]:g} e-")
    return plot_linearity(runs, run_source(arguments.run, "linearity", arguments.corners), arguments.out)


def make_noise(arguments):
    runs = {corner: read_noise(corner_folder(arguments.run, "noise", corner) / "noise.txt")
            for corner in arguments.corners}
    for corner, run in runs.items():
        top = int(np.argmax(run.density))
        print(f"noise {corner}: {run.rms * 1e3:.3f} mV rms, largest density "
              f"{run.density[top] * 1e9:.0f} nV/sqrt(Hz) at {run.frequency[top]:.3g} Hz")
    return plot_noise(runs, run_source(arguments.run, "noise", arguments.corners), arguments.out)


def make_transfer(arguments):
    levels = {corner: read_transfer(corner_folder(arguments.run, "trim_transfer", corner) / "trim_transfer.txt")
              for corner in arguments.corners}
    for corner, level in levels.items():
        print(f"trim_transfer {corner}: {level[0] * 1e3:+.2f} mV at code 0, {level[-1] * 1e3:+.2f} mV "
              f"at code {TRIM_CODES - 1}, steps {-np.diff(level).max() * 1e3:.3f} to "
              f"{-np.diff(level).min() * 1e3:.3f} mV")
    return plot_transfer(levels, run_source(arguments.run, "trim_transfer", arguments.corners), arguments.out)


def make_spread(arguments):
    samples = read_samples(arguments.values)
    run = samples_run(arguments.values)
    corners = tuple(samples["threshold"])
    folders = sorted((run / "spec" / "trim").glob("*_sample_*"))
    if not folders:
        raise PlotError(f"{run / 'spec' / 'trim'}: no sample folders, so the trim core's netlist is unknown")
    for corner in corners:
        offsets = list(samples["offset"][corner].values())
        thresholds = list(samples["threshold"][corner].values())
        print(f"trim {corner}: {len(offsets)} samples, offset sigma {np.std(offsets, ddof=1):.1f} e-, "
              f"threshold mean {np.mean(thresholds):.1f} e- sigma {np.std(thresholds, ddof=1):.1f} e-")
    source = Source("trim", corners, trim_core(folders), run_commit(run))
    return plot_spread(samples, source, arguments.out)


def make_scurves(arguments):
    curves = read_scurves(arguments.record)
    source = Source(Path(arguments.record).name, tuple(curves), "model", revision())
    return plot_scurves(curves, source, arguments.out)


# --- Command line -----------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m loupe.plots",
                                  description="Datasheet plots from the runs of make plots.")
    kinds = top.add_subparsers(dest="kind", required=True)

    for name, run, helped in (("pulses", make_pulses, "pulse shapes of pulse_shapes"),
                              ("linearity", make_linearity, "peak against charge of linearity"),
                              ("noise", make_noise, "output noise density of noise"),
                              ("trim-transfer", make_transfer, "trim core level against code of trim_transfer")):
        kind = kinds.add_parser(name, help=helped)
        kind.add_argument("run", help="signoff sim --out folder")
        kind.add_argument("out", help="PNG to write")
        kind.add_argument("--corners", type=_corner_list, default=CORNERS)
        kind.set_defaults(run_kind=run)

    spread = kinds.add_parser("trim-spread", help="trim figures of each sample, from a values.csv")
    spread.add_argument("values", help="RUN/spec/values.csv of a trim run")
    spread.add_argument("out")
    spread.set_defaults(run_kind=make_spread)

    scurves = kinds.add_parser("scurves", help="hit probability against charge from the model's record")
    scurves.add_argument("record", help="CSV with columns " + ",".join(SCURVE_COLUMNS))
    scurves.add_argument("out")
    scurves.set_defaults(run_kind=make_scurves)

    stamp = kinds.add_parser("revision", help="print the commit that a run is stamped with")
    stamp.set_defaults(run_kind=None)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.run_kind is None:
            print(revision())
            return 0
        size = arguments.run_kind(arguments)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {arguments.out} ({size / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
