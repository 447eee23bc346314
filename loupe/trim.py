# ----------------------------------------------------------------------------
# trim.py    Threshold trim search on one mismatch sample
# ----------------------------------------------------------------------------

from __future__ import annotations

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
TRIP_SPAN = 0.1
TRIP_STEPS = 16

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


# --- Decks ------------------------------------------------------------------

def deck_head(header: str, netlist: str, vdd: float) -> str:
    return f"""* LOUPE trim search
.include "{header}"
.include "{netlist}"
.include "{ROOT}/netlist/loupe_channel.spice"
.include "{ROOT}/benches/sensor.spice"
.include "{KIT_CELLS}"

.param q     = 0
.param code  = 64
.param calon = 1
.param vtdif = 0
.param hit   = 0

vdd    vdd   0     {vdd}
vhv    hv    0     5
vvt1   vt1s  0     {LINE_LEVEL}
rvt1   vt1s  vt1   1k
cvt1   vt1   0     1p
vvt2   vt2s  0     {{{LINE_LEVEL} - vtdif}}
rvt2   vt2s  vt2   1k
cvt2   vt2   0     1p
vcal   cals  0     {{calon*{vdd}}}
rcal   cals  cal   1k
vhit   hits  0     {{hit*{vdd}}}
rhit   hits  hiten 1k
""" + "".join(f"vc{bit}    c{bit}s   0     {{{vdd}*(floor(code/{2**bit}) - 2*floor(code/{2**(bit+1)}))}}\n"
              f"rc{bit}    c{bit}s   code{bit} 1k\n" for bit in range(7)) + f"""
xch   vdd 0 in vt1 vt2 cal code0 code1 code2 code3 code4 code5 code6 hiten
+     hitout comp loupe_channel
xsen  in hv loupe_sensor
xinj  in step loupe_inject
vstep step 0 pwl 0 0 1u 0 1.001u {{q*{ELECTRON}/{INJECTION_FARAD}}}
"""


def gains_deck(header: str, netlist: str, vdd: float) -> str:
    """Nominal gains at this corner: mismatch off, code 64, hits enabled."""
    return deck_head(header, netlist, vdd) + f"""
.param mc_mm_switch = 0

.control
alterparam calon = 0
alterparam hit = 0
reset
op
let rest_zero = v(xch.dp) - v(xch.dn)
print rest_zero
alterparam vtdif = {VT_STEP}
reset
op
let rest_step = v(xch.dp) - v(xch.dn)
print rest_step
alterparam vtdif = 0
alterparam hit = 1
alterparam q = 2000
reset
tran 2n 2.5u
let vdisc = v(xch.dp) - v(xch.dn)
meas tran pulse_base find vdisc at = 0.99u
meas tran pulse_peak max vdisc from = 1u to = 2.5u
.endc
.end
"""


def search_deck(header: str, netlist: str, vdd: float, threshold_volts: float, low: float,
                high: float, steps: int) -> str:
    """SAR over the seven bits at cal = 1, then the trip points and the threshold in charge."""
    half = vdd / 2
    return deck_head(header, netlist, vdd) + f"""
.control
set code = 0
set bit = 64
while $bit ge 1
  let trial = $code + $bit
  set trial_text = "$&trial"
  alterparam code = $trial_text
  reset
  op
  if v(comp) gt {half}
    set code = $trial_text
  end
  let next = floor($bit / 2)
  set bit = "$&next"
end
let trim_code = $code
print trim_code

* Trip point in line volts at code 64 and at the trimmed code, cal = 0, found
* by bisection on vt1 - vt2 (a DC sweep through the comparator is far slower).
* The bisection runs on vt1 - vt2 + span, because a shell variable of ngspice
* loses a leading minus sign. Each step is copied into a shell variable before
* the analysis, since a vector belongs to the plot that was current.
alterparam calon = 0
foreach trimmed 0 1
  if $trimmed eq 0
    alterparam code = 64
  else
    alterparam code = $code
  end
  set low = 0
  set high = {2 * TRIP_SPAN}
  set step = 0
  while $step lt {TRIP_STEPS}
    let middle = ($low + $high) / 2
    let shifted = middle - {TRIP_SPAN}
    set middle_text = "$&middle"
    alterparam vtdif = $&shifted
    reset
    op
    if v(comp) gt {half}
      set low = $middle_text
    else
      set high = $middle_text
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $trimmed eq 0
    let trip_untrimmed = ($low + $high) / 2 - {TRIP_SPAN}
    print trip_untrimmed
  else
    let trip_trimmed = ($low + $high) / 2 - {TRIP_SPAN}
    print trip_trimmed
  end
end

* Smallest charge that fires the whole channel at the fixed lines
alterparam vtdif = {threshold_volts}
alterparam hit = 1
set low = {low}
set high = {high}
set step = 0
while $step lt {steps}
  let middle = ($low + $high) / 2
  set middle_text = "$&middle"
  alterparam q = $middle_text
  reset
  tran 2n 2.5u
  meas tran fired max v(comp) from = 1u to = 2.5u
  if fired gt {half}
    set high = $middle_text
  else
    set low = $middle_text
  end
  let next = $step + 1
  set step = "$&next"
end
let threshold_e = ($low + $high) / 2
let bracket_low = $low
let bracket_high = $high
print threshold_e bracket_low bracket_high
.endc
.end
"""


# --- Search -----------------------------------------------------------------

def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through the sign-off bench", file=sys.stderr)
        return 2

    try:
        deck = folder / "gains.sp"
        deck.write_text(gains_deck(header, netlist, vdd))
        text = run_ngspice(deck)
        values = printed_values(text, ["rest_zero", "rest_step", "pulse_base", "pulse_peak"])
        gains = Gains((values["pulse_peak"] - values["pulse_base"]) / 2000.0,
                      (values["rest_zero"] - values["rest_step"]) / VT_STEP)
        if gains.charge_v_per_e <= 0 or gains.line_v_per_v <= 0:
            raise TrimError(f"gains must be positive: {gains}")

        deck = folder / "search.sp"
        deck.write_text(search_deck(header, netlist, vdd, gains.threshold_volts,
                                    low=0.0, high=1200.0, steps=9))
        text = run_ngspice(deck)
        values = printed_values(text, ["trim_code", "trip_untrimmed", "trip_trimmed", "threshold_e",
                                       "bracket_low", "bracket_high"])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if values["bracket_low"] <= 0.0 or values["bracket_high"] >= 1200.0:
        print("trim: the threshold lies outside the searched 0 to 1200 e-", file=sys.stderr)
        return 1
    edge = TRIP_SPAN * (1 - 2.0 ** (1 - TRIP_STEPS))
    if max(abs(values["trip_untrimmed"]), abs(values["trip_trimmed"])) > edge:
        print(f"trim: a trip point lies outside +-{TRIP_SPAN * 1e3:g} mV of line difference", file=sys.stderr)
        return 1

    print(f"charge_gain_uv_per_e = {gains.charge_v_per_e * 1e6:.6g}")
    print(f"line_gain = {gains.line_v_per_v:.6g}")
    print(f"trim_code = {values['trim_code']:.0f}")
    print(f"offset_untrimmed_e = {electrons(values['trip_untrimmed'], gains):.6g}")
    print(f"offset_trimmed_e = {electrons(values['trip_trimmed'], gains):.6g}")
    print(f"threshold_e = {values['threshold_e']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
