# ----------------------------------------------------------------------------
# lines.py    Shared threshold lines from the nominal trim runs
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from loupe.trim import CornerLines, TrimError, lines_text, read_lines


def collect(folder: Path, corners) -> list[CornerLines]:
    """The lines.json of each corner's nominal run; a missing or garbled one fails."""
    entries = []
    for corner in corners:
        path = Path(folder) / corner / "lines.json"
        try:
            entries.append(CornerLines(**json.loads(path.read_text())))
        except (OSError, ValueError, TypeError) as error:
            raise TrimError(f"{path}: no lines of the nominal run at {corner} ({error})") from error
        if entries[-1].corner != corner:
            raise TrimError(f"{path}: holds corner {entries[-1].corner}, not {corner}")
    return entries


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m loupe.lines",
                                     description="Shared threshold lines file from nominal trim runs.")
    parser.add_argument("folder", type=Path, help="run folder of the trim_lines bench (spec/trim_lines)")
    parser.add_argument("--corners", required=True, help="comma-separated corners, each of which must have run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        entries = collect(arguments.folder, arguments.corners.split(","))
        text = lines_text(entries, arguments.commit)
        arguments.output.write_text(text)
        read_lines(arguments.output)
    except TrimError as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1
    for entry in entries:
        print(f"{entry.corner}: {entry.line_difference_v * 1e3:.3f} mV for {entry.target_e:g} e-")
    return 0


if __name__ == "__main__":
    sys.exit(main())
