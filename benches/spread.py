#!/usr/bin/env python3
# Spread by block, untrimmed and after trim

import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import trim  # noqa: E402
from keelgap.measure import KELVIN, box_tc_ppm  # noqa: E402
from keelgap.wrdata import InputFileError  # noqa: E402

BLOCKS = {
    "pnp": "kg_pnp_array",
    "res": "kg_core_res",
    "amp": "kg_error_amp",
    "buf": "kg_buffer",
    "start": "kg_startup",
    "bias": "kg_bias",
}
SUBCKT = re.compile(r"^(\.subckt\s+(\S+).*(?:\n\+.*)*)", re.I | re.M)
T0 = 27.0

# An untrimmed output this far from nominal is a false operating point
FAR = 0.02


def silence_others(cells, keep):
    # A local mismatch_factor of zero switches off the draw of every kit device
    # below that subcircuit. The draws are still made, so the other blocks keep
    # the same values as in the run with every block on.
    kept = {cell.lower() for cell in keep}
    blocks = {cell.lower() for cell in BLOCKS.values()}

    def edit(match):
        name = match.group(2).lower()
        if name in kept or name not in blocks:
            return match.group(1)
        return match.group(1) + "\n.param mismatch_factor=0"
    return SUBCKT.sub(edit, cells)


def middle_curve(folder, header, cells, vdd, name, rest, tree):
    curves, _ = trim.seeded_curves(folder, header, cells, vdd, [trim.MID_CODE], rest, tree, f"{name}_")
    at_t0 = np.interp(T0, trim.TEMPS, curves[trim.MID_CODE])
    if abs(at_t0 / trim.NOMINAL[1] - 1) > FAR:
        raise trim.SearchFailed(f"the run with mismatch in {name} settled at {at_t0:.4f} V at 27 C")
    return curves[trim.MID_CODE]


def trimmed(curve, target):
    # The trim moves the weight of the PTAT term, so a code changes the output
    # in proportion to absolute temperature, as the trim search predicts it.
    # Pull the 27 C output onto the target along that shape.
    scale = (trim.TEMPS + KELVIN) / (T0 + KELVIN)
    at_t0 = np.interp(T0, trim.TEMPS, curve)
    return curve - (at_t0 - target) * scale


def main():
    try:
        folder, header, netlist, vdd = trim.signoff_inputs()
        cells = netlist.read_text()
    except (KeyError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    trim.write_spiceinit(folder)

    try:
        # Seed every run from the circuit without mismatch
        (folder / "cells_none.spice").write_text(silence_others(cells, []))
        trim.seed(folder, header, folder / "cells_none.spice", vdd, "start", trim.start_point(vdd), trim.START_POINT)
        rest, tree = trim.start_nodesets(folder)

        print("running with mismatch in none", flush=True)
        nominal = middle_curve(folder, header, folder / "cells_none.spice", vdd, "none", rest, tree)
        target = np.interp(T0, trim.TEMPS, nominal)
        print(f"vout_none_v = {target:.7g}")
        print(f"tc_trimmed_none_ppm = {box_tc_ppm(trim.TEMPS, nominal):.4g}")

        for name in ["all", *BLOCKS]:
            print(f"running with mismatch in {name}", flush=True)
            kept = BLOCKS.values() if name == "all" else [BLOCKS[name]]
            (folder / f"cells_{name}.spice").write_text(silence_others(cells, kept))
            curve = middle_curve(folder, header, folder / f"cells_{name}.spice", vdd, name, rest, tree)
            print(f"vout_{name}_v = {np.interp(T0, trim.TEMPS, curve):.7g}")
            print(f"tc_untrimmed_{name}_ppm = {box_tc_ppm(trim.TEMPS, curve):.4g}")
            print(f"tc_trimmed_{name}_ppm = {box_tc_ppm(trim.TEMPS, trimmed(curve, target)):.4g}")
    except (trim.SearchFailed, InputFileError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
