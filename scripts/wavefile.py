"""Readers of ngspice wrdata files for the measurement scripts."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns=2, exact=False, header=False):
    """Rows of numbers from a wrdata file (time and values) or a one-column code list.

    Each row must hold at least columns numbers, or exactly that many with exact. With header
    the first line (wr_vecnames) is skipped.
    """
    rows = []
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                words = line.split()
                if not words or (header and number == 1):
                    continue
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
                wrong_count = len(values) != columns if exact else len(values) < columns
                if wrong_count or not all(math.isfinite(value) for value in values):
                    raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, got {line.strip()[:60]!r}")
                rows.append(values[:columns])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def check_time(data, path):
    """data, once its first column (time) is seen to rise at every row."""
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data


def read_table(path):
    """Columns by vector name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: no header of vector names")
    data = check_time(read_columns(path, len(names), exact=True, header=True), path)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
