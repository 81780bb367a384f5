#!/usr/bin/env python3
"""Count the bits of each burst that the correlator's sampled stream gets wrong or misses.

A deck writes time, v(bit), v(bit_stb) and v(env) with wrdata. A burst begins where the envelope
rises after an idle gap. Its sent bits are read off the envelope at the middle of each bit period,
and its received ones are BIT at the rising edges of BIT_STB within its own bits.
"""

import argparse
import os
import sys

from wrdata import read_vectors


def read_columns(path):
    """Rows of (time, bit, strobe, envelope) from a wrdata file of three vectors."""
    return read_vectors(path, 3)


def burst_starts(rows, period, gap):
    """Times where the envelope rises after at least gap seconds low, the first rise included."""
    starts, low_since, before = [], rows[0][0], rows[0][3] > 0.5
    for time, _, _, envelope in rows[1:]:
        now = envelope > 0.5
        if now and not before and (not starts or time - low_since >= gap):
            starts.append(time)
        if before and not now:
            low_since = time
        before = now
    if rows[0][3] > 0.5:
        raise ValueError("the envelope is high when the run starts")
    if not starts:
        raise ValueError("the envelope never rises: no burst was sent")
    return starts


def sent_bits(rows, start, count, period):
    """The envelope at the middle of each of count bit periods from start."""
    bits = []
    for index in range(count):
        middle = start + (index + 0.5) * period
        if middle > rows[-1][0]:
            raise ValueError("the run ends before the last sent bit")
        envelope = next(envelope for time, _, _, envelope in rows if time >= middle)
        bits.append(int(envelope > 0.5))
    return bits


def received_bits(rows, level, begin, end):
    """BIT at each rising edge of BIT_STB from begin up to end."""
    bits, before = [], rows[0][2] > level
    for time, bit, strobe, _ in rows[1:]:
        now = strobe > level
        if now and not before and begin <= time < end:
            bits.append(int(bit > level))
        before = now
    return bits


def burst_errors(rows, counts, period, level, gap=None):
    """Errors of each burst, each read against the strobes within its own bits.

    The strobes of a burst are those from half a bit into its first bit up to three quarters of a
    bit after its last one, which holds every read point from the rise to the end of the next bit.
    An earlier strobe reads DOUT from before the burst could have moved it: it belongs to the slot
    that the correlator was still reading when the burst began. A wrong, missing or extra strobe is
    one error.
    """
    gap = 4 * period if gap is None else gap
    starts = burst_starts(rows, period, gap)
    if len(starts) != len(counts):
        raise ValueError(f"expected {len(counts)} bursts, the envelope has {len(starts)}")
    if rows[-1][0] < starts[-1] + (counts[-1] + 0.75) * period:
        raise ValueError("the run ends before the last strobe of the last burst")
    results = []
    for start, count in zip(starts, counts):
        sent = sent_bits(rows, start, count, period)
        got = received_bits(rows, level, start + 0.5 * period, start + (count + 0.75) * period)
        wrong = sum(a != b for a, b in zip(sent, got))
        results.append((wrong + abs(count - len(got)), sent, got))
    return results


def bit_errors(rows, count, period, level):
    return burst_errors(rows, [count], period, level)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bits", required=True, help="bits in each burst, in order, separated by commas")
    parser.add_argument("--period", type=float, default=1e-6, help="bit period in seconds")
    parser.add_argument("--level", type=float, default=0.5, help="logic threshold of the bridged outputs, volts")
    parser.add_argument("--gap", type=float, help="least idle time before a burst, seconds (default 4 bit periods)")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bits.txt"))
    args = parser.parse_args(argv)
    try:
        counts = [int(word) for word in args.bits.split(",")]
        if not counts or min(counts) < 1:
            raise ValueError(f"--bits {args.bits}: each burst needs at least one bit")
        results = burst_errors(read_columns(args.file), counts, args.period, args.level, args.gap)
    except (OSError, ValueError) as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 1
    for number, (errors, sent, got) in enumerate(results, 1):
        print(f"burst {number}: sent {''.join(map(str, sent))}, received {''.join(map(str, got))}")
        if len(results) > 1:
            print(f"bit_errors_burst{number} = {errors}")
    print(f"bit_errors = {sum(errors for errors, _, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
