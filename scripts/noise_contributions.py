"""Noise contributions of every device"""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_totals(path):
    """Integrated output noise of every generator, in V rms, from a 'print all' of the noise2 plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    totals = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"{path}: not a number in: {line.strip()}")
    if "onoise_total" not in totals:
        sys.exit(f"{path}: no onoise_total line")
    return totals


def device_path(name):
    """Instance path of the kit device that a generator belongs to (xtop.xamp.xm1)."""
    tokens = [token for token in name.split(".") if token.startswith("x")]
    if tokens and tokens[-1] == "x0":
        tokens.pop()
    return ".".join(tokens) or "bench"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    totals = read_totals(folder / "noise_totals.txt")
    total = totals.pop("onoise_total")

    # keep each device's own total, not its components
    names = sorted(totals)
    device_totals = [name for name in names
                     if any(other.startswith(name + "_") or other.startswith(name + ".") for other in names)]

    # sum the power of each device, of each family of like-named devices, and of each block
    devices, families, blocks = {}, {}, {}
    for name in device_totals:
        path = device_path(name)
        power = totals[name] ** 2
        devices[path] = devices.get(path, 0.0) + power
        block = ".".join(path.split(".")[:2])
        blocks[block] = blocks.get(block, 0.0) + power
        family = re.sub(r"[0-9_]+$", "", path) + "*"
        families[family] = families.get(family, 0.0) + power

    covered = sum(devices.values()) / total ** 2 * 100
    print(f"output noise {total * 1e6:.2f} uV rms, devices listed cover {covered:.1f} % of its power")
    print("block                          uV rms   share %")
    for block, power in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"{block:30s} {power ** 0.5 * 1e6:7.2f}   {power / total ** 2 * 100:6.1f}")
    print("family                         uV rms   share %")
    for family, power in sorted(families.items(), key=lambda item: -item[1])[:20]:
        print(f"{family:30s} {power ** 0.5 * 1e6:7.2f}   {power / total ** 2 * 100:6.1f}")
    print("device                         uV rms   share %")
    for path, power in sorted(devices.items(), key=lambda item: -item[1])[:25]:
        print(f"{path:30s} {power ** 0.5 * 1e6:7.2f}   {power / total ** 2 * 100:6.1f}")

    print(f"vn_uvrms = {total * 1e6:.4f}")
    for block, power in blocks.items():
        print(f"share_{block.split('.')[-1]}_pct = {power / total ** 2 * 100:.2f}")


if __name__ == "__main__":
    main()
