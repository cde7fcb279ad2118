"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import sys

import numpy as np


class WaveError(Exception):
    pass


def read(path, names):
    """Return the scale and the named vectors of one wrdata file, as numpy arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read the waveform ({error.strerror})") from error

    if not lines:
        raise WaveError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: expected {len(header)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")

    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveError(f"{path}: the scale column is not monotonic")
    return scale, {name: table[:, header.index(name)] for name in names}


def fail(message):
    """Print a measurement error and leave with a non-zero status."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
