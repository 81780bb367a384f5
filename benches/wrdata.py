"""Reader for the files that ngspice's wrdata writes."""

import math
from pathlib import Path


def read_vectors(path, count):
    """Rows of (time, value, ...) from a wrdata file of count vectors on one time axis.

    wrdata writes a time column before every vector, so each line has 2 * count numbers, and the
    time columns must agree.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        if any(values[index] != values[0] for index in range(2, 2 * count, 2)):
            raise ValueError(f"{path}:{number}: the vectors are on different time points")
        rows.append((values[0], *values[1::2]))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows
