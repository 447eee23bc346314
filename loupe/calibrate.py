# ----------------------------------------------------------------------------
# calibrate.py    Cycle and hit counts of the calibration bench
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .records import RecordError, read_record


@dataclass(frozen=True)
class Window:
    """A time window [start, stop) in seconds."""

    start: float
    stop: float

    def holds(self, time: float) -> bool:
        return self.start <= time < self.stop


@dataclass(frozen=True)
class Calibration:
    release_time: float
    done_time: float
    cal_cycles: int
    hits_600: int
    hits_150: int
    stray_hits: int
    errors: int
    null_code: int = -1
    latched_code: int = -1


# --- Edges ------------------------------------------------------------------

def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge(time, signal, level, after=-np.inf):
    edges = rising_edges(time, signal, level)
    edges = edges[edges > after]
    return edges[0] if edges.size else None


def level_at(time, signal, at):
    return float(np.interp(at, np.asarray(time, dtype=float), np.asarray(signal, dtype=float)))


# --- Codes ------------------------------------------------------------------

def code_at(time, bits, at, level):
    """The code on the bit lines (least significant first) at one time."""
    return sum(1 << index for index, bit in enumerate(bits) if level_at(time, bit, at) >= level)


# --- Figures ----------------------------------------------------------------

def calibration_figures(time, clock, reset_n, done, hit, level, pulse_600, pulse_150,
                        max_cycles=128, codes=None):
    """Count the clock cycles from reset release to done, and the hits.

    A cycle is a rising clock edge after the release, up to and including the
    one that raised done. Every hit edge after the release is counted: those in
    the two pulse windows as that pulse's hits, any other as a stray hit, and
    so is a hit still high at the end. Hits are masked until done, so an edge
    during calibration is an error too; counting from the release also keeps
    an edge that the and gate passes a few picoseconds before done's buffer.
    Errors count the failed steps: no release, no done, too many cycles, not
    exactly one hit for 600 e-, any hit for 150 e-, each stray hit, and, where
    codes gives the nulling and the latched code, a latch more than one step
    from the nulling code.
    """
    release = first_edge(time, reset_n, level)
    if release is None:
        return Calibration(np.nan, np.nan, 0, 0, 0, 0, errors=1)

    done_time = first_edge(time, done, level, after=release)
    if done_time is None:
        return Calibration(release, np.nan, 0, 0, 0, 0, errors=1)

    clock_edges = rising_edges(time, clock, level)
    cycles = int(np.count_nonzero((clock_edges > release) & (clock_edges <= done_time)))

    hits = rising_edges(time, hit, level)
    hits = hits[hits > release]
    hits_600 = sum(pulse_600.holds(edge) for edge in hits)
    hits_150 = sum(pulse_150.holds(edge) for edge in hits)
    stray = hits.size - hits_600 - hits_150
    if hit[-1] >= level:
        stray += 1

    errors = int(cycles > max_cycles) + int(hits_600 != 1) + int(hits_150 != 0) + stray
    nulling, latched = -1, -1
    if codes is not None:
        nulling, latched = codes
        errors += int(abs(latched - nulling) > 1)
    return Calibration(release, done_time, cycles, hits_600, hits_150, stray, errors, nulling, latched)


# --- Command line -----------------------------------------------------------

def window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a window is START:STOP in seconds, not {text!r}")
    if stop <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} ends before it starts")
    return Window(start, stop)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.calibrate",
                                     description="Print the calibration bench figures as name = number.")
    parser.add_argument("file")
    parser.add_argument("--level", type=float, required=True, help="logic threshold (V)")
    parser.add_argument("--pulse-600", type=window, required=True, help="START:STOP of the 600 e- window (s)")
    parser.add_argument("--pulse-150", type=window, required=True, help="START:STOP of the 150 e- window (s)")
    parser.add_argument("--max-cycles", type=int, default=128)
    arguments = parser.parse_args(argv)

    try:
        record = read_record(arguments.file, min_rows=100)
        time = record.scale
        if level_at(time, record["rdone"], time[-1]) < arguments.level:
            raise RecordError(f"{arguments.file}: the reference search never finished")
        nulling = code_at(time, [record[f"rcode{bit}"] for bit in range(7)], time[-1], arguments.level)
        latched = code_at(time, [record[f"code{bit}"] for bit in range(7)], time[-1], arguments.level)
        result = calibration_figures(time, record["clk"], record["rst_n"], record["done"],
                                     record["hit"], arguments.level, arguments.pulse_600,
                                     arguments.pulse_150, arguments.max_cycles, (nulling, latched))
    except RecordError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    if result.release_time != result.release_time:
        print("calibrate: rst_n never rises", file=sys.stderr)
    elif result.done_time != result.done_time:
        print("calibrate: done never rises after the reset release", file=sys.stderr)

    print(f"cal_cycles = {result.cal_cycles}")
    print(f"hits_600 = {result.hits_600}")
    print(f"hits_150 = {result.hits_150}")
    print(f"stray_hits = {result.stray_hits}")
    print(f"null_code = {result.null_code}")
    print(f"latched_code = {result.latched_code}")
    print(f"errors = {result.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
