# ----------------------------------------------------------------------------
# ctrl_flow.py    Controller's OpenROAD flow, slack and route figures
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow" / "loupe_ctrl"

PLATFORM = "sky130hd"
DESIGN = "loupe_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

# Report_worst_slack rounds to the same three digits as the paths
ROUNDING_NS = 0.0015


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


@dataclass(frozen=True)
class TimingPath:
    corner: str
    delay: str
    group: str
    endpoint: str
    slack_ns: float


@dataclass(frozen=True)
class Timing:
    paths: tuple[TimingPath, ...]

    def worst(self, delay: str, corner: str | None = None) -> float:
        slacks = [path.slack_ns for path in self.paths
                  if path.delay == delay and corner in (None, path.corner)]
        if not slacks:
            raise FlowError(f"no {delay} path at corner {corner or 'any'}")
        return min(slacks)

    @property
    def setup_slack_ns(self) -> float:
        return self.worst("max")

    @property
    def hold_slack_ns(self) -> float:
        return self.worst("min")


# --- Timing report --------------------------------------------------------------

SECTION = re.compile(r"^=== (\S+)(?: (max|min))?$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.*)$")


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def read_paths(lines: list[str], corner: str, delay: str) -> list[TimingPath]:
    """The paths of one section, each checked against the section's corner and delay."""
    paths = []
    fields: dict[str, str] = {}
    for line in lines:
        field = FIELD.match(line)
        if field:
            if field.group(1) == "Startpoint" and fields:
                raise FlowError(f"{corner} {delay}: path to {fields.get('Endpoint')} has no slack")
            fields[field.group(1)] = field.group(2).strip()
            continue
        slack = SLACK.match(line)
        if not slack:
            continue
        missing = {"Startpoint", "Endpoint", "Path Group", "Path Type", "Corner"} - fields.keys()
        if missing:
            raise FlowError(f"{corner} {delay}: slack without {', '.join(sorted(missing))}")
        if fields["Path Type"] != delay or fields["Corner"] != corner:
            raise FlowError(f"{corner} {delay}: path of type {fields['Path Type']} "
                            f"at corner {fields['Corner']}")
        value = number(slack.group(1), "slack")
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"{corner} {delay}: slack {value} marked {slack.group(2)}")
        paths.append(TimingPath(corner, delay, fields["Path Group"],
                                fields["Endpoint"].split()[0], value))
        fields = {}
    if fields:
        raise FlowError(f"{corner} {delay}: last path has no slack")
    if not paths:
        raise FlowError(f"{corner} {delay}: no path reported")
    return paths


def read_timing(text: str, corners=CORNERS) -> Timing:
    """Paths of the timing log, one section for each corner and delay.

    Every corner must have its setup (max) and hold (min) section, and the
    worst of their paths must equal OpenSTA's own worst slack over all corners.
    """
    sections: dict[tuple[str, str | None], list[str]] = {}
    current = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in sections:
                raise FlowError(f"section {' '.join(filter(None, current))} repeated")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    paths = []
    for corner in corners:
        for delay in ("max", "min"):
            if (corner, delay) not in sections:
                raise FlowError(f"no {delay} section for corner {corner}")
            paths += read_paths(sections[(corner, delay)], corner, delay)
    timing = Timing(tuple(paths))

    worst = {}
    for line in sections.get(("all", None), []):
        match = WORST.match(line)
        if match:
            if match.group(1) in worst:
                raise FlowError(f"worst {match.group(1)} slack given twice")
            worst[match.group(1)] = number(match.group(2), "worst slack")
    for delay in ("max", "min"):
        if delay not in worst:
            raise FlowError(f"no worst {delay} slack")
        if abs(worst[delay] - timing.worst(delay)) > ROUNDING_NS:
            raise FlowError(f"worst {delay} slack {worst[delay]} ns, "
                            f"but the reported paths give {timing.worst(delay)} ns")
    return timing


# --- Detailed-route report ---------------------------------------------------------

VIOLATION = re.compile(r"^violation type: (\S.*)$")
BOX = re.compile(r"^\s+bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+\s*$")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."


def read_violations(report: str, log: str) -> int:
    """Violations left after detailed routing.

    The report lists each violation with its box, and is empty when none is
    left, so its count must equal the router's last count in the log.
    """
    entries = []
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            entries.append(0)
        elif line[0].isspace() and entries:
            entries[-1] += bool(BOX.match(line))
        else:
            raise FlowError(f"unreadable line in the route report: {line!r}")
    if any(boxes != 1 for boxes in entries):
        raise FlowError("a violation in the route report has no single box")

    if COMPLETE not in log:
        raise FlowError("the route log does not show detailed routing completed")
    counts = COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != len(entries):
        raise FlowError(f"the route report lists {len(entries)} violations, "
                        f"the route log {counts[-1]}")
    return len(entries)


# --- Flow ---------------------------------------------------------------------------

def flow_folders(work: Path) -> dict[str, Path]:
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT
            for kind in ("logs", "objects", "reports", "results")}


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    return Path(home).resolve()


def stock_flow(work: Path, *targets: str) -> list[str]:
    return ["make", "-C", str(flow_home()),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"LOUPE_ROOT={ROOT}",
            f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}",
            f"NUM_CORES={CORES}",
            *targets]


def run(command: list[str], log: Path) -> None:
    # yosys-abc writes its scratch files to TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[-1]} failed with exit code {result.returncode} "
                        f"(see {log}):\n" + "\n".join(tail))


def read_file(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work: Path) -> tuple[Timing, int, list[str]]:
    work = work.resolve()
    if work == flow_home() or flow_home() in work.parents:
        raise FlowError("the flow must run outside FLOW_HOME")

    # Start clean, so that make remakes every step
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    run(stock_flow(work, "finish"), work / "flow.log")
    run(stock_flow(work, "run", f"RUN_SCRIPT={FLOW_DIR / 'timing.tcl'}",
                   "RUN_LOG_NAME_STEM=loupe_timing"), work / "timing.log")

    folders = flow_folders(work)
    timing_log = read_file(folders["logs"] / "loupe_timing.log")
    timing = read_timing(timing_log)
    violations = read_violations(read_file(folders["reports"] / "5_route_drc.rpt"),
                                 read_file(folders["logs"] / "5_2_route.log"))
    layout = [line for line in timing_log.splitlines() if line.startswith("layout: ")]
    return timing, violations, layout


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="loupe.ctrl_flow")
    parser.add_argument("--work", type=Path, required=True,
                        help="folder for the flow's logs, objects, reports and results")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        timing, violations, layout = run_flow(args.work)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {timing.worst('max', corner):.3f} ns, "
              f"hold slack {timing.worst('min', corner):.3f} ns")
    for line in layout:
        print(line)
    print(f"flow run time: {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {timing.setup_slack_ns:.3f}")
    print(f"hold_slack_ns = {timing.hold_slack_ns:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
