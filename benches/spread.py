#!/usr/bin/env python3
# Untrimmed spread by block

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import trim  # noqa: E402

BLOCKS = {
    "pnp": "kg_pnp_array",
    "res": "kg_core_res",
    "amp": "kg_error_amp",
    "buf": "kg_buffer",
    "start": "kg_startup",
    "bias": "kg_bias",
}
SUBCKT = re.compile(r"^(\.subckt\s+(\S+).*(?:\n\+.*)*)", re.I | re.M)
VOUT = re.compile(r"^\s*v\(vout\)\s*=\s*(\S+)", re.M)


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


def deck(header, cells, vdd):
    # Drive the pins as the trim search does, at the middle code on the 1.2 V range
    lines = trim.netlist(header, cells, vdd)
    lines[0] = "* Keelgap output at code 16 with mismatch in one block"
    lines += [".control", *trim.setting(1, trim.MID_CODE, vdd), "option temp=27", "op", "print v(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        folder, header, netlist, vdd = trim.signoff_inputs()
        cells = netlist.read_text()
    except (KeyError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    trim.write_spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    for keep in ["all", *BLOCKS]:
        print(f"running with mismatch in {keep}", flush=True)
        kept = BLOCKS.values() if keep == "all" else [BLOCKS[keep]]
        (folder / f"cells_{keep}.spice").write_text(silence_others(cells, kept))
        (folder / f"spread_{keep}.sp").write_text(deck(header, folder / f"cells_{keep}.spice", vdd))
        done = subprocess.run(["ngspice", "-b", f"spread_{keep}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
        (folder / f"spread_{keep}.log").write_text(done.stdout + done.stderr)
        found = VOUT.findall(done.stdout)
        if done.returncode != 0 or len(found) != 1 or re.search(r"^\s*error", done.stdout, re.I | re.M):
            print(f"spread: the run with mismatch in {keep} failed, see spread_{keep}.log", file=sys.stderr)
            return 1
        print(f"vout_{keep}_v = {float(found[0]):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
