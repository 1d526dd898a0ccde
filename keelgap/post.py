# Noise, PSRR, supply step and load step figures

import os
import sys
from pathlib import Path

from keelgap.measure import integrated_noise_vrms, psrr_db, psrr_floor, step_edges
from keelgap.wrdata import InputFileError, read_ac, read_spectrum, read_table

NOISE_FILE = "noise_spectrum.txt"
PSRR_FILE = "psrr_ac.txt"
PSRR_POINT_FILE = "psrr_op.txt"
REGULATION_FRACTION = 0.05
SUPPLY_STEP_FILE = "supply_step_wave.txt"
LOAD_FILE = "load_wave.txt"
NOISE_BAND_HZ = (10.0, 100e3)
PSRR_AT_HZ = {"1k": 1e3, "10k": 10e3, "100k": 100e3}
PSRR_FLOOR_BAND_HZ = (1e3, 10e6)
NOMINAL_V = {1: 1.2, 0: 0.9}
SETTLE_FRACTION = 1e-3


def nominal_v():
    # The range comes from the row's at, as signoff passes it to the post step
    text = os.environ.get("SIGNOFF_RANGE", "")
    try:
        return NOMINAL_V[int(float(text))]
    except (KeyError, ValueError):
        raise ValueError(f"SIGNOFF_RANGE is {text!r}, not 0 or 1") from None


def read_wave(path):
    table = read_table(path, 3)
    return table[:, 0], table[:, 1], table[:, 2]


def noise(folder):
    freqs, density = read_spectrum(folder / NOISE_FILE)
    vrms = integrated_noise_vrms(freqs, density, *NOISE_BAND_HZ)
    print(f"vn_uvrms = {vrms * 1e6:.4f}")


def regulates(path):
    """Whether the operating point's output lies within 5 % of the value expected at its code."""
    table = read_table(path, 3, increasing=False)
    if table.shape[0] != 1:
        raise InputFileError(path, f"holds {table.shape[0]} operating points, expected one")
    vout, expected = table[0, 1], table[0, 2]
    if expected <= 0:
        raise InputFileError(path, f"gives an expected output of {expected:g} V")
    return abs(vout - expected) <= REGULATION_FRACTION * expected, vout, expected


def psrr(folder):
    # An output that does not follow the reference rejects nothing on its behalf,
    # so a latched or dead core is given 0 dB rather than the response of its wrong state.
    ok, vout, expected = regulates(folder / PSRR_POINT_FILE)
    if not ok:
        print(f"the output does not regulate: {vout:.4f} V at the operating point against {expected:.4f} V, "
              "so no rejection is claimed")
        for name in PSRR_AT_HZ:
            print(f"psrr_{name}_db = 0.0000")
        print("psrr_floor_db = 0.0000")
        return
    freqs, response = read_ac(folder / PSRR_FILE)
    for name, at_hz in PSRR_AT_HZ.items():
        print(f"psrr_{name}_db = {psrr_db(freqs, response, at_hz):.4f}")
    floor = psrr_floor(freqs, response, *PSRR_FLOOR_BAND_HZ)
    print(f"psrr_floor_db = {floor.psrr_db:.4f}")
    print(f"psrr_floor_hz = {floor.at_hz:.6g}")


def report_unsettled(edges, path):
    for edge in edges:
        if not edge.settled:
            print(f"note: vout is still moving at the end of the state after the edge at {edge.start_s * 1e6:.2f} us "
                  f"({path.name}), so its settling time is a lower bound")


def supply_step(folder):
    path = folder / SUPPLY_STEP_FILE
    time, vout, supply = read_wave(path)
    edges = step_edges(time, supply, vout, SETTLE_FRACTION * nominal_v())
    if len(edges) != 2 or edges[0].rising == edges[1].rising:
        raise ValueError(f"{path}: expected one rising and one falling supply edge, found {len(edges)} edges")
    report_unsettled(edges, path)
    up = next(edge for edge in edges if edge.rising).excursion_v * 1e3
    down = next(edge for edge in edges if not edge.rising).excursion_v * 1e3
    print(f"supply_step_up_mv = {up:.4f}")
    print(f"supply_step_down_mv = {down:.4f}")
    print(f"supply_step_mv = {max(up, down):.4f}")


def load(folder):
    path = folder / LOAD_FILE
    time, vout, current = read_wave(path)
    edges = step_edges(time, current, vout, SETTLE_FRACTION * nominal_v())
    if len(edges) != 4:
        raise ValueError(f"{path}: expected four load edges, found {len(edges)}")
    report_unsettled(edges, path)
    print(f"load_step_mv = {max(edge.excursion_v for edge in edges) * 1e3:.4f}")
    print(f"load_settle_us = {max(edge.settle_s for edge in edges) * 1e6:.4f}")


FIGURES = {"noise": noise, "psrr": psrr, "supply_step": supply_step, "load": load}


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
