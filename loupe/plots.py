# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the plots configuration's runs
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class PlotError(ValueError):
    """A run or record that a plot cannot be made from."""


# --- Provenance -------------------------------------------------------------

def revision(root=ROOT) -> str:
    """Short commit, with +dirty for changes outside doc/plots.

    The plots themselves are left out of the test, so that writing the first
    plot does not mark the others dirty.
    """
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", ":(exclude)doc/plots")
    return head + "+dirty" * bool(changes)


# --- Command line -----------------------------------------------------------

def main(argv=None) -> int:
    top = argparse.ArgumentParser(prog="python3 -m loupe.plots")
    kinds = top.add_subparsers(dest="kind", required=True)
    kinds.add_parser("revision", help="print the commit that a run is stamped with")
    arguments = top.parse_args(argv)
    try:
        if arguments.kind == "revision":
            print(revision())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
