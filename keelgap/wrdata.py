# ngspice wrdata readers

from pathlib import Path

import numpy as np


class InputFileError(ValueError):
    """A result file that is missing, empty or garbled."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = Path(path)
        self.reason = reason


def read_table(path, columns, increasing=True):
    """Rows of a wrdata file as an array, checked for shape and, unless told, an increasing scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputFileError(path, "no such file") from None
    except OSError as error:
        raise InputFileError(path, f"cannot be read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise InputFileError(path, f"line {number} has {len(words)} columns, expected {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise InputFileError(path, f"line {number} holds a token that is not a number: {line.strip()[:60]}") from None
        if not all(np.isfinite(row)):
            raise InputFileError(path, f"line {number} holds a value that is not finite: {line.strip()[:60]}")
        rows.append(row)
    if not rows:
        raise InputFileError(path, "the file is empty")

    table = np.array(rows)
    if increasing and np.any(np.diff(table[:, 0]) <= 0):
        at = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 2
        raise InputFileError(path, f"the scale does not increase at data row {at}")
    return table


def read_spectrum(path):
    """Frequency and a real density (two columns)."""
    table = read_table(path, 2)
    if table[0, 0] <= 0:
        raise InputFileError(path, "the frequencies must be positive")
    return table[:, 0], table[:, 1]


def read_ac(path):
    """Frequency and a complex response (scale, real, imaginary)."""
    table = read_table(path, 3)
    if table[0, 0] <= 0:
        raise InputFileError(path, "the frequencies must be positive")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_sweep(path):
    """Sweep variable and one real vector (two columns)."""
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]
