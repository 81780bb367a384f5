#!/usr/bin/env python3
"""DOUT rise and fall delays after each carrier pulse, in bit periods, and the read points they leave.

The eye deck writes time, v(dout) and v(env) with wrdata. Each carrier pulse must give exactly one
DOUT pulse that starts while it is on; a zero swallowed by a stretched pulse is an error.
"""

import argparse
import os
import sys

from wrdata import read_vectors

SAMPLES_PER_BIT = 8


def read_columns(path):
    """Rows of (time, dout, envelope) from a wrdata file of two vectors."""
    return read_vectors(path, 2)


def edges(times, values, level):
    """(rises, falls): times where values cross level, interpolated."""
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 > level) != (v1 > level):
            crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            (rises if v1 > level else falls).append(crossing)
    return rises, falls


def delays(rows, level, period=None):
    """A list of (rise, fall) delays in bit periods, one for each carrier pulse.

    Without a period the first carrier pulse, a lone one in the eye deck, gives it.
    """
    times = [row[0] for row in rows]
    dout = [row[1] for row in rows]
    envelope = [row[2] for row in rows]
    if envelope[0] > 0.5 or envelope[-1] > 0.5:
        raise ValueError("the envelope must be low at both ends of the run")
    if dout[0] > level or dout[-1] > level:
        raise ValueError("DOUT must be low at both ends of the run")
    carrier_on, carrier_off = edges(times, envelope, 0.5)
    dout_on, dout_off = edges(times, dout, level)
    if not carrier_on:
        raise ValueError("the envelope never rises: no carrier was sent")
    period = period or carrier_off[0] - carrier_on[0]
    if len(dout_on) != len(carrier_on):
        raise ValueError(f"DOUT makes {len(dout_on)} pulses for {len(carrier_on)} carrier pulses")
    result = []
    for index, (start, stop, rise, fall) in enumerate(zip(carrier_on, carrier_off, dout_on, dout_off)):
        if not start <= rise < stop:
            raise ValueError(f"DOUT pulse {index + 1} does not start while carrier pulse {index + 1} is on")
        if index + 1 < len(carrier_on) and fall >= carrier_on[index + 1]:
            raise ValueError(f"DOUT pulse {index + 1} lasts into the next carrier pulse")
        result.append(((rise - start) / period, (fall - stop) / period))
    return result


def read_window(first_rise, rise, fall):
    """Read points, in samples after the first rise, that fall inside the eye.

    Each argument is a (least, most) pair in bit periods: the first rise after idle, any later rise
    and any fall. A bit is read between phase / 8 and (phase + 1) / 8 of a bit after the first rise:
    the correlator reads DOUT as its first synchroniser flop sampled it, phase clocks after the clock
    edge that first sampled the rise, and that edge comes up to one clock after the rise. The read must come after
    the latest fall and rise of its own bit and before the earliest edge of the next one.
    """
    earliest = max(fall[1], rise[1]) - first_rise[0]
    latest = 1 + min(fall[0], rise[0]) - first_rise[1]
    return [phase for phase in range(1, 2 * SAMPLES_PER_BIT)
            if phase / SAMPLES_PER_BIT > earliest and (phase + 1) / SAMPLES_PER_BIT < latest]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--period", type=float, help="bit period in seconds (default: the first carrier pulse)")
    parser.add_argument("--level", type=float, default=0.6, help="DOUT logic threshold, volts")
    parser.add_argument("--file", action="append", help="wrdata file; several give one eye over all of them")
    args = parser.parse_args(argv)
    files = args.file or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.txt")]
    firsts, rises, falls = [], [], []
    try:
        for file in files:
            pulses = delays(read_columns(file), args.level, args.period)
            for number, (rise, fall) in enumerate(pulses, 1):
                print(f"{file} pulse {number}: rise {rise:.3f}, fall {fall:.3f} bit periods")
            firsts.append(pulses[0][0])
            rises += [rise for rise, _ in pulses[1:]]
            falls += [fall for _, fall in pulses]
    except (OSError, ValueError) as error:
        print(f"eye_delays: {error}", file=sys.stderr)
        return 1
    rises = rises or firsts
    print(f"rise_first_min_bits = {min(firsts):.4f}")
    print(f"rise_first_max_bits = {max(firsts):.4f}")
    print(f"rise_later_min_bits = {min(rises):.4f}")
    print(f"rise_later_max_bits = {max(rises):.4f}")
    print(f"fall_min_bits = {min(falls):.4f}")
    print(f"fall_max_bits = {max(falls):.4f}")
    phases = read_window((min(firsts), max(firsts)), (min(rises), max(rises)), (min(falls), max(falls)))
    if not phases:
        print("eye_delays: no read point falls inside the eye", file=sys.stderr)
        return 1
    print(f"read_phase_min = {phases[0]}")
    print(f"read_phase_max = {phases[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
