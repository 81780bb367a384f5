#!/usr/bin/env python3
"""Compare the detector step of the burst's transient settings with the 2 ps step-ceiling run."""

import argparse
import math
import re
import sys
from pathlib import Path

NAMES = ("det_step_mv", "det_step_fine_mv")
LINE = re.compile(r"^\s*(?:[\w.]+\.)?(\w+)\s*=\s*(\S+)\s*$")


def read_steps(path):
    """The two steps printed in an ngspice log, each exactly once."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite: {text}")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the log")
    return found[NAMES[0]], found[NAMES[1]]


def difference_pct(step, reference):
    """Signed difference of step against the fine-step reference, in percent of the reference."""
    if reference <= 0:
        raise ValueError(f"the reference step must be positive, found {reference} mV")
    return 100 * (step - reference) / reference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", metavar="log",
                        help="ngspice log of benches/convergence.sp, one for each corner")
    parser.add_argument("--limit-pct", type=float, default=3.0)
    args = parser.parse_args(argv)

    results = []
    for log in args.logs:
        try:
            step, reference = read_steps(log)
            results.append((log, step, reference, difference_pct(step, reference)))
        except (OSError, ValueError) as error:
            print(f"convergence: {error}", file=sys.stderr)
            return 2

    status = 0
    for log, step, reference, difference in results:
        # the corner is the run folder's name when signoff wrote the log
        prefix = f"{Path(log).parent.name}." if len(results) > 1 else ""
        print(f"{prefix}det_step_mv = {step:.3f}")
        print(f"{prefix}det_step_fine_mv = {reference:.3f}")
        print(f"{prefix}det_step_diff_pct = {difference:.2f}")
        if abs(difference) > args.limit_pct:
            print(f"convergence: {log}: the burst settings move the detector step by more than "
                  f"{args.limit_pct:g}%", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
