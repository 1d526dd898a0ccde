# Noise and PSRR figures

import os
import sys
from pathlib import Path

from keelgap.measure import integrated_noise_vrms, psrr_db
from keelgap.wrdata import read_ac, read_spectrum

NOISE_FILE = "noise_spectrum.txt"
PSRR_FILE = "psrr_ac.txt"
NOISE_BAND_HZ = (10.0, 100e3)
PSRR_AT_HZ = 1e3


def noise(folder):
    freqs, density = read_spectrum(folder / NOISE_FILE)
    vrms = integrated_noise_vrms(freqs, density, *NOISE_BAND_HZ)
    print(f"vn_uvrms = {vrms * 1e6:.4f}")


def psrr(folder):
    freqs, response = read_ac(folder / PSRR_FILE)
    print(f"psrr_1k_db = {psrr_db(freqs, response, PSRR_AT_HZ):.4f}")


FIGURES = {"noise": noise, "psrr": psrr}


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: python3 -m keelgap.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("keelgap.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        FIGURES[argv[0]](Path(folder))
    except ValueError as error:
        print(f"keelgap.post {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
