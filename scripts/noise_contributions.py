"""Noise contributions of every device"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keelgap.noise import device_path, device_totals, read_totals  # noqa: E402
from keelgap.wrdata import InputFileError  # noqa: E402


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
