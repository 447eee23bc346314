# ----------------------------------------------------------------------------
# trim.py    Threshold trim search on one mismatch sample
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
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

    @property
    def threshold_volts(self) -> float:
        """vt1 - vt2 that puts the threshold at TARGET_ELECTRONS."""
        return TARGET_ELECTRONS * self.charge_v_per_e / self.line_v_per_v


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


# --- Deck -------------------------------------------------------------------

DECK = ROOT / "benches" / "trim_search.sp"
FIELD = re.compile(r"@([A-Z_0-9]+)@")


def search_deck(header: str, netlist: str, vdd: float, low: float = Q_LOW, high: float = Q_HIGH,
                steps: int = Q_STEPS, channel: str | None = None, sensor: str | None = None,
                cells: str = KIT_CELLS, template: Path = DECK,
                shifted_temp: float | None = None) -> str:
    """The search deck of benches/ with its paths and numbers filled in.

    With shifted_temp the deck also finds the threshold at that temperature,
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
        "threshold_e": values["threshold_e"],
    }


PRINTED = ["line_gain", "charge_gain", "trim_code", "trip_untrimmed", "threshold_e",
           "bracket_low", "bracket_high"]
SHIFTED = ["threshold_shifted_e", "shifted_low", "shifted_high"]


# --- Search -----------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.trim",
                                     description="Trim search of one mismatch sample, as a sign-off bench.")
    parser.add_argument("--shift-temp", type=float, default=None,
                        help="also find the threshold this many degrees away, towards mid-range")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through the sign-off bench", file=sys.stderr)
        return 2

    try:
        shifted = None
        if arguments.shift_temp is not None:
            shifted = shifted_temperature(float(os.environ["SIGNOFF_TEMP"]), arguments.shift_temp)
        deck = folder / "trim_search.sp"
        deck.write_text(search_deck(header, netlist, vdd, shifted_temp=shifted))
        result = figures(printed_values(run_ngspice(deck), PRINTED + (SHIFTED if shifted is not None else [])))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
