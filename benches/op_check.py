#!/usr/bin/env python3
"""Fail a run whose operating point did not come from a DC solve.

When gmin and source stepping both fail, ngspice falls back to a transient operating point from a
supply ramp ("Transient op started") and goes on as if nothing had happened. On a circuit with
nanoamp nodes on large capacitors that ramp stops in a state that is not the settled one, so the
figures of an op, AC or noise analysis from it would be wrong. This check reads the run's ngspice
log, fails when the fallback was taken, and prints op_solved = 1 otherwise.
"""

import argparse
import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"
DONE = "Simulation executed from .control section"


def check(path):
    """Number of operating points that came from the fallback; raises if the log is not whole."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise ValueError(f"{path}: {err.strerror or err}") from None
    if DONE not in text:
        raise ValueError(f"{path}: the ngspice log does not end its control block")
    return sum(FALLBACK in line for line in text.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"),
                        help="ngspice log of the run (default: run.log in the run folder)")
    args = parser.parse_args(argv)
    try:
        fallbacks = check(args.log)
    except ValueError as err:
        print(f"op_check: {err}", file=sys.stderr)
        return 1
    if fallbacks:
        print(f"op_check: {args.log}: {fallbacks} operating point(s) came from ngspice's transient "
              "fallback, not from a DC solve", file=sys.stderr)
        return 1
    print("op_solved = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
