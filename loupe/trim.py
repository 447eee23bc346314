# ----------------------------------------------------------------------------
# trim.py    Threshold trim search on one mismatch sample
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

ELECTRON = 1.602177e-19
INJECTION_FARAD = 1.7e-15
TARGET_ELECTRONS = 400.0
LINE_LEVEL = 0.8
VT_STEP = 0.01
TRIP_SPAN = 0.05
TRIP_STEPS = 12
Q_LOW = 100.0
Q_HIGH = 700.0
Q_STEPS = 8

ROOT = Path(__file__).resolve().parent.parent
LINES_FILE = ROOT / "benches" / "threshold_lines.toml"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at\s*=.*)?\s*$")
FAILURE = re.compile(r"^\s*(Error\b|error:|Fatal)|simulation\(s\) aborted|Timestep too small|"
                     r"Unable to open|no such vector|could not find a valid", re.M)


class TrimError(RuntimeError):
    """A simulation of the search failed or printed no usable figure."""


@dataclass(frozen=True)
class Gains:
    charge_v_per_e: float
    line_v_per_v: float


# --- ngspice output ---------------------------------------------------------

def printed_values(text: str, names) -> dict[str, float]:
    """The last value printed under each name; a missing or non-finite one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise TrimError(f"ngspice printed a non-finite {', '.join(bad)}")
    return {name: found[name] for name in names}


def run_ngspice(deck: Path) -> str:
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=deck.parent, timeout=1800)
    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {done.returncode}"
        raise TrimError(f"ngspice failed on {deck.name}: {reason}")
    return text


# --- Figures ----------------------------------------------------------------

def electrons(volts_at_lines: float, gains: Gains) -> float:
    """A threshold-line difference expressed as input charge."""
    return volts_at_lines * gains.line_v_per_v / gains.charge_v_per_e


# --- Shared threshold lines -------------------------------------------------
# An array drives every channel from one pair of lines, so every sample of a
# corner gets one vt1 - vt2: the nominal channel's setting for the target at
# that corner, kept in benches/threshold_lines.toml.

@dataclass(frozen=True)
class CornerLines:
    corner: str
    process: str
    vdd: float
    temp: float
    line_difference_v: float          # vt1 - vt2 for target_e on the nominal channel
    target_e: float
    charge_gain_uv_per_e: float       # of the nominal channel
    line_gain: float

    def for_target(self, target_e: float) -> float:
        """Shared vt1 - vt2 for another threshold, scaled with the nominal gains."""
        return self.line_difference_v * target_e / self.target_e


def read_lines(path: Path = LINES_FILE) -> dict[str, CornerLines]:
    """Every corner of a lines file; a missing, garbled or incomplete one fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"{path}: not a threshold lines file ({error})") from error
    lines = {}
    for corner, table in data.items():
        try:
            if not isinstance(table, dict):
                raise TypeError(f"{corner} is not a table")
            entry = CornerLines(corner=corner, **table)
            numbers = [value for name, value in asdict(entry).items() if name not in ("corner", "process")]
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
                raise TypeError("a value is not a finite number")
        except TypeError as error:
            raise TrimError(f"{path}: corner {corner} is incomplete or garbled ({error})") from error
        if entry.line_difference_v <= 0 or entry.target_e <= 0:
            raise TrimError(f"{path}: corner {corner} needs a positive line difference and target")
        lines[corner] = entry
    if not lines:
        raise TrimError(f"{path}: holds no corner")
    return lines


def corner_lines(corner: str, process: str, vdd: float, temp: float, path: Path = LINES_FILE) -> CornerLines:
    """The shared lines of a corner, which must have been set at that very corner."""
    lines = read_lines(path)
    if corner not in lines:
        raise TrimError(f"{path}: no line difference for corner {corner}; run make threshold-lines")
    entry = lines[corner]
    if (entry.process, entry.vdd, entry.temp) != (process, vdd, temp):
        raise TrimError(f"{path}: corner {corner} was set at {entry.process}, {entry.vdd:g} V, {entry.temp:g} C, "
                        f"not at {process}, {vdd:g} V, {temp:g} C")
    return entry


def lines_text(entries, commit: str) -> str:
    """The lines file, one table a corner."""
    text = ["# " + "-" * 78,
            "# threshold_lines.toml",
            "# Shared threshold lines of each corner",
            "# " + "-" * 78,
            f"# Generated by make threshold-lines (loupe/lines.py) at commit {commit}; do not edit.",
            "# Each corner's vt1 - vt2 is the nominal channel's setting for the target,",
            "# from the trim search deck's own gains of the channel without mismatch."]
    for entry in sorted(entries, key=lambda entry: entry.corner):
        text += ["", f"[{entry.corner}]"]
        for name, value in asdict(entry).items():
            if name == "corner":
                continue
            shown = f'"{value}"' if isinstance(value, str) else f"{value:.7g}"
            text.append(f"{name:<21}= {shown}")
    return "\n".join(text) + "\n"


# --- Deck -------------------------------------------------------------------

DECK = ROOT / "benches" / "trim_search.sp"
FIELD = re.compile(r"@([A-Z_0-9]+)@")


def search_deck(header: str, netlist: str, vdd: float, line_difference: float | None,
                low: float = Q_LOW, high: float = Q_HIGH, steps: int = Q_STEPS,
                channel: str | None = None, sensor: str | None = None, cells: str = KIT_CELLS,
                template: Path = DECK, shifted_temp: float | None = None) -> str:
    """The search deck of benches/ with its paths and numbers filled in.

    line_difference is the vt1 - vt2 of the threshold step, shared by every
    sample of a corner. None sets it from the channel's own gains at the
    target, as the nominal channel does when it sets the shared value. With
    shifted_temp the deck also finds the threshold at that temperature,
    keeping the code and the lines of the search.
    """
    values = {
        "HEADER": header,
        "NETLIST": netlist,
        "CHANNEL": channel or str(ROOT / "netlist" / "loupe_channel.spice"),
        "SENSOR": sensor or str(ROOT / "benches" / "sensor.spice"),
        "CELLS": cells,
        "VDD": f"{vdd:g}",
        "HALF": f"{vdd / 2:g}",
        "LINE": f"{LINE_LEVEL:g}",
        "VT_STEP": f"{VT_STEP:g}",
        "TARGET": f"{TARGET_ELECTRONS:g}",
        "OWN_LINES": "1" if line_difference is None else "0",
        "LINE_DIFFERENCE": "0" if line_difference is None else f"{line_difference:.9g}",
        "VOLTS_PER_E": f"{ELECTRON / INJECTION_FARAD:.7g}",
        "SPAN": f"{TRIP_SPAN:g}",
        "SPAN2": f"{2 * TRIP_SPAN:g}",
        "TRIP_STEPS": str(TRIP_STEPS),
        "Q_LOW": f"{low:g}",
        "Q_HIGH": f"{high:g}",
        "Q_STEPS": str(steps),
        "SHIFTED_TEMP": "" if shifted_temp is None else f"{shifted_temp:g}",
    }
    return fill_deck(template, values)


def fill_deck(template: Path, values: dict[str, str], error=TrimError) -> str:
    """A deck template with every @FIELD@ replaced; a field without a value fails."""
    text = template.read_text()
    unknown = sorted(set(FIELD.findall(text)) - set(values))
    if unknown:
        raise error(f"{template.name} has unknown fields {', '.join(unknown)}")
    return FIELD.sub(lambda match: values[match.group(1)], text)


# --- Checks -----------------------------------------------------------------

def rail_code(code: float) -> int:
    """1 when the search ended at either end of the DAC, where the offset may lie beyond the range."""
    if code != round(code) or not 0 <= code <= 127:
        raise TrimError(f"trim code {code:g} is not a 7-bit code")
    return int(code in (0, 127))


def check_brackets(values: dict[str, float], low: float, high: float) -> None:
    if values["bracket_low"] <= low or values["bracket_high"] >= high:
        raise TrimError(f"the threshold lies outside the searched {low:g} to {high:g} e-")
    edge = TRIP_SPAN * (1 - 2.0 ** (1 - TRIP_STEPS))
    if abs(values["trip_untrimmed"]) > edge:
        raise TrimError(f"a trip point lies outside +-{TRIP_SPAN * 1e3:g} mV of line difference")


def shifted_temperature(temperature: float, shift: float, low: float = 0.0, high: float = 70.0) -> float:
    """shift degrees away from temperature, towards the middle of the operating range."""
    if not low <= temperature <= high:
        raise TrimError(f"{temperature:g} C lies outside the operating range {low:g} to {high:g} C")
    return temperature + shift if temperature + shift <= high else temperature - shift


def figures(values: dict[str, float], low: float = Q_LOW, high: float = Q_HIGH) -> dict[str, float]:
    """Sign-off figures from the values that the search deck printed."""
    gains = Gains(values["charge_gain"], values["line_gain"])
    if gains.charge_v_per_e <= 0 or gains.line_v_per_v <= 0:
        raise TrimError(f"gains must be positive: {gains}")
    check_brackets(values, low, high)
    shifted = {}
    if "threshold_shifted_e" in values:
        if values["shifted_low"] <= low or values["shifted_high"] >= high:
            raise TrimError(f"the shifted threshold lies outside the searched {low:g} to {high:g} e-")
        shifted = {"threshold_shifted_e": values["threshold_shifted_e"]}
    return shifted | {
        "charge_gain_uv_per_e": gains.charge_v_per_e * 1e6,
        "line_gain": gains.line_v_per_v,
        "trim_code": values["trim_code"],
        "rail_code": rail_code(values["trim_code"]),
        "offset_untrimmed_e": electrons(values["trip_untrimmed"], gains),
        "line_difference_mv": values["line_difference"] * 1e3,
        "threshold_e": values["threshold_e"],
    }


PRINTED = ["line_gain", "charge_gain", "line_difference", "trim_code", "trip_untrimmed", "threshold_e",
           "bracket_low", "bracket_high"]
SHIFTED = ["threshold_shifted_e", "shifted_low", "shifted_high"]


# --- Search -----------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.trim",
                                     description="Trim search of one mismatch sample, as a sign-off bench.")
    parser.add_argument("--shift-temp", type=float, default=None,
                        help="also find the threshold this many degrees away, towards mid-range")
    parser.add_argument("--own-lines", action="store_true",
                        help="set the lines from this channel's own gains and write them to lines.json "
                             "(the nominal channel, for make threshold-lines)")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through the sign-off bench", file=sys.stderr)
        return 2

    try:
        line_difference = None
        if not arguments.own_lines:
            line_difference = corner_lines(corner, process, vdd, temp).line_difference_v
        shifted = None
        if arguments.shift_temp is not None:
            shifted = shifted_temperature(temp, arguments.shift_temp)
        deck = folder / "trim_search.sp"
        deck.write_text(search_deck(header, netlist, vdd, line_difference, shifted_temp=shifted))
        values = printed_values(run_ngspice(deck), PRINTED + (SHIFTED if shifted is not None else []))
        if line_difference is not None and not math.isclose(values["line_difference"], line_difference,
                                                             rel_tol=1e-6):
            raise TrimError(f"the deck set {values['line_difference']:g} V of lines, not {line_difference:g} V")
        result = figures(values)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if arguments.own_lines:
        entry = CornerLines(corner, process, vdd, temp, values["line_difference"], TARGET_ELECTRONS,
                            values["charge_gain"] * 1e6, values["line_gain"])
        (folder / "lines.json").write_text(json.dumps(asdict(entry), indent=1) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
