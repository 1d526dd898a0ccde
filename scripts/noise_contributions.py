"""Noise contributions of every device"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keelgap.noise import device_path, device_totals, read_totals  # noqa: E402
from keelgap.wrdata import InputFileError  # noqa: E402


BANDS = ("10_1k", "1k_10k", "10k_100k")
FLICKER = re.compile(r"[._]1overf$")


def group_test(group):
    # A family ends in *, a block is a whole instance path
    if group.endswith("*"):
        stem = group[:-1]
        return lambda path: path.startswith(stem) and re.fullmatch(r"[0-9_]*", path[len(stem):]) is not None
    return lambda path: path == group or path.startswith(group + ".")


def split_kinds(totals, flicker, member):
    """White and flicker noise of the devices in a group, in V rms."""
    white_power = flicker_power = 0.0
    for name, vrms in device_totals(totals).items():
        if not member(device_path(name)):
            continue
        own_flicker = sum(value ** 2 for other, value in flicker.items() if other.startswith(name) and other != name)
        flicker_power += own_flicker
        white_power += max(vrms ** 2 - own_flicker, 0.0)
    return white_power ** 0.5, flicker_power ** 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        totals = read_totals(folder / "noise_totals.txt")
    except InputFileError as error:
        sys.exit(str(error))
    total = totals["onoise_total"]

    # sum the power of each device, of each family of like-named devices, and of each block
    devices, families, blocks = {}, {}, {}
    for name, vrms in device_totals(totals).items():
        path = device_path(name)
        power = vrms ** 2
        devices[path] = devices.get(path, 0.0) + power
        block = ".".join(path.split(".")[:2])
        blocks[block] = blocks.get(block, 0.0) + power
        family = re.sub(r"[0-9_]+$", "", path) + "*"
        families[family] = families.get(family, 0.0) + power

    # split each block and family by kind and by band
    try:
        bands = {band: device_totals(read_totals(folder / f"noise_totals_{band}.txt")) for band in BANDS}
    except InputFileError as error:
        sys.exit(str(error))
    flicker = {name: value for name, value in totals.items() if FLICKER.search(name)}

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

    print("block and family               uV rms: white  flicker  " + "  ".join(f"{band:>9s}" for band in BANDS))
    top = sorted(blocks.items(), key=lambda item: -item[1])
    top += sorted(families.items(), key=lambda item: -item[1])[:20]
    for group, _ in top:
        member = group_test(group)
        kinds = split_kinds(totals, flicker, member)
        parts = [sum(value ** 2 for name, value in bands[band].items() if member(device_path(name))) ** 0.5
                 for band in BANDS]
        print(f"{group:30s} {kinds[0] * 1e6:13.2f} {kinds[1] * 1e6:8.2f}  "
              + "  ".join(f"{part * 1e6:9.2f}" for part in parts))

    print(f"vn_uvrms = {total * 1e6:.4f}")
    for block, power in blocks.items():
        print(f"share_{block.split('.')[-1]}_pct = {power / total ** 2 * 100:.2f}")


if __name__ == "__main__":
    main()
