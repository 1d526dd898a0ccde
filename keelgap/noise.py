# Noise totals of every generator

import re
from pathlib import Path

from keelgap.wrdata import InputFileError

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_totals(path):
    """Integrated output noise of every generator, in V rms, from a 'print all' of the noise2 plot."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise InputFileError(path, "no such file") from None
    except OSError as error:
        raise InputFileError(path, f"cannot be read ({error.strerror})") from None
    totals = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputFileError(path, f"not a number in: {line.strip()[:60]}") from None
    if "onoise_total" not in totals:
        raise InputFileError(path, "no onoise_total line")
    return totals


def device_totals(totals):
    """Each device's own total, without the components that ngspice lists beside it."""
    names = sorted(name for name in totals if name != "onoise_total")
    return {name: totals[name] for name in names
            if any(other.startswith(name + "_") or other.startswith(name + ".") for other in names)}


def device_path(name):
    """Instance path of the kit device that a generator belongs to (xtop.xamp.xm1)."""
    tokens = [token for token in name.split(".") if token.startswith("x")]
    if tokens and tokens[-1] == "x0":
        tokens.pop()
    return ".".join(tokens) or "bench"
