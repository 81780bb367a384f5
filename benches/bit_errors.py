#!/usr/bin/env python3
"""Count the bits of a burst that the correlator's sampled stream gets wrong or misses.

The burst deck writes time, v(bit), v(bit_stb) and v(env) with wrdata. The sent bits are read
off the envelope at the middle of each bit period, and the received ones are BIT at the first
rising edges of BIT_STB.
"""

import argparse
import math
import os
import sys
from pathlib import Path


def read_columns(path):
    """Rows of (time, bit, strobe, envelope) from a wrdata file of three vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise ValueError(f"{path}:{number}: expected 6 columns, found {len(words)}")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        if not values[0] == values[2] == values[4]:
            raise ValueError(f"{path}:{number}: the three vectors are on different time points")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows


def sent_bits(rows, count, period):
    """The envelope at the middle of each of the first count bit periods after it first rises."""
    start = next((time for time, _, _, envelope in rows if envelope > 0.5), None)
    if start is None:
        raise ValueError("the envelope never rises: no burst was sent")
    bits = []
    for index in range(count):
        middle = start + (index + 0.5) * period
        if middle > rows[-1][0]:
            raise ValueError("the run ends before the last sent bit")
        envelope = next(envelope for time, _, _, envelope in rows if time >= middle)
        bits.append(int(envelope > 0.5))
    return bits


def received_bits(rows, count, level):
    """BIT at each rising edge of BIT_STB, the first count of them."""
    bits, before = [], rows[0][2] > level
    for _, bit, strobe, _ in rows[1:]:
        now = strobe > level
        if now and not before:
            bits.append(int(bit > level))
        before = now
    return bits[:count]


def bit_errors(rows, count, period, level):
    sent = sent_bits(rows, count, period)
    got = received_bits(rows, count, level)
    wrong = sum(a != b for a, b in zip(sent, got))
    return wrong + count - len(got), sent, got


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bits", type=int, required=True, help="bits in the burst")
    parser.add_argument("--period", type=float, default=1e-6, help="bit period in seconds")
    parser.add_argument("--level", type=float, default=0.5, help="logic threshold of the bridged outputs, volts")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bits.txt"))
    args = parser.parse_args(argv)
    try:
        errors, sent, got = bit_errors(read_columns(args.file), args.bits, args.period, args.level)
    except (OSError, ValueError) as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 1
    print(f"sent {''.join(map(str, sent))}, received {''.join(map(str, got))}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
